// Controller reset test

`timescale 1ns / 1ps

module controller_reset_tb;

  logic       clk = 1'bx;
  logic       pd = 1'bx;
  logic [6:0] nch = 7'bx;
  logic       seg_req = 1'bx;
  logic [7:0] select;
  logic       drv_en, seg_en, seg_hold, done, parity, ramp_run, ramp_slow;
  int         unknown = 0;
  int         checks = 0;

  controller dut (.*);

  // count every output bit that is not 0 or 1
  task automatic check(string when);
    logic [14:0] outputs;
    outputs = {select, drv_en, seg_en, seg_hold, done, parity, ramp_run, ramp_slow};
    checks++;
    if ($isunknown(outputs)) begin
      unknown += $countbits(outputs, 1'bx, 1'bz);
      $display("reset: unknown output %b %s", outputs, when);
    end
  endtask

  initial begin
    $display("reset: asserting PD with every other input unknown");
    #10 pd = 1'b1;
    #1 check("right after PD rises, before any clock");

    // run the clock in power-down
    clk = 1'b0;
    nch = 7'd5;
    seg_req = 1'b0;
    repeat (4) begin
      #500 clk = ~clk;
      check("with the clock running in power-down");
    end

    // release and run a few codes
    $display("reset: releasing PD");
    pd = 1'b0;
    repeat (60) begin
      #500 clk = ~clk;
      check("after release");
    end
    if (select == 8'd10) $fatal(1, "reset: the code never moved after release");

    // assert PD in the middle of the ramp
    pd = 1'b1;
    #1 check("right after PD rises in the ramp");
    if (drv_en !== 1'b0 || select !== 8'd10 || ramp_run !== 1'b0) $fatal(1, "reset: PD did not reset the drivers, the code and the ramp sequence");

    $display("reset: %0d checks", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
