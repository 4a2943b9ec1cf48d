// Reset test: every register starts unknown and the data inputs stay unknown
// while reset is held, so only the reset can make the outputs known. The
// delay code is a static trim pin and is valid throughout.

module logic_reset_tb;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic [14:0]        q = 'x;
  logic [3:0]         v2 = 'x;
  logic [4:0]         dly = 5'd16;
  logic               lms_enable = 1'bx;
  logic [1:0]         lms_step = 'x;
  logic               cal;
  logic [3:0]         v1;
  logic signed [15:0] y;

  residue_logic dut (.*);

  always #5 clk = ~clk;

  bit cal_unknown = 0, v1_unknown = 0, y_unknown = 0;

  task automatic check(input string when);
    if ($isunknown(cal)) begin $display("reset: cal unknown %s", when); cal_unknown = 1; end
    if ($isunknown(v1))  begin $display("reset: v1 unknown %s", when);  v1_unknown = 1; end
    if ($isunknown(y))   begin $display("reset: y unknown %s", when);   y_unknown = 1; end
  endtask

  initial begin
    repeat (2) @(posedge clk);
    @(negedge clk);
    check("after two clocks of reset");

    // known inputs from release on: no output may fall back to unknown
    q <= '0;
    v2 <= 4'd8;
    lms_enable <= 1'b1;
    lms_step <= 2'd0;
    @(negedge clk);
    rst_n <= 1'b1;
    repeat (32) begin
      @(negedge clk);
      check("after release");
    end

    $display("check reset unknown_outputs %0d", cal_unknown + v1_unknown + y_unknown);
    $display("logic_reset_tb done");
    $finish;
  end

endmodule
