// Controller logic bench around the charger model
`timescale 1ns / 1ps

module logic_tb;

  localparam integer FIRST_CODE = 10;
  localparam integer LAST_CODE = 246;
  localparam integer HOLD_CYCLES = 64;
  localparam integer WAKE_FALLS = 6;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [6:0] nch = 7'd1;
  wire  [7:0] code;
  wire        drv_en, seg_en, done;
  real        vc, il, e_in, e_conduction, e_switching, e_control, vsns;

  integer failures = 0;
  integer falls = 0;
  integer pulses [0:255];
  integer last_code;
  logic   watching = 1'b0;
  logic   segment_fell;
  logic   segment_joined;

  charger_model dut (
    .clk(clk), .pd(pd), .nch(nch), .code(code), .drv_en(drv_en), .seg_en(seg_en), .done(done),
    .vc(vc), .il(il), .e_in(e_in), .e_conduction(e_conduction), .e_switching(e_switching),
    .e_control(e_control), .vsns(vsns)
  );

  // 1 MHz clock, rising at 0.5 us and every 1 us after
  always #500 clk = ~clk;

  always @(negedge clk) falls += 1;

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures += 1;
      $display("logic: FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // Count pulses by code at each rising edge and flag a code that skips or falls
  always @(posedge clk) begin
    #0.5;
    if (watching && !pd) begin
      if (drv_en)
        pulses[code] += 1;
      if (code != last_code && code != last_code + 1)
        check(1'b0, $sformatf("code moved from %0d to %0d", last_code, code));
      last_code = code;
    end
  end

  always @(posedge seg_en)
    if (watching)
      segment_joined = 1'b1;

  // Flag a segment enable that falls while the drivers run
  always @(negedge seg_en)
    if (watching && !pd && drv_en)
      segment_fell = 1'b1;

  task automatic clear_counts;
    for (int index = 0; index < 256; index++)
      pulses[index] = 0;
    last_code = FIRST_CODE;
    segment_fell = 1'b0;
    segment_joined = 1'b0;
  endtask

  // Outputs that power-down must force at once
  task automatic check_safe(input string when);
    check(drv_en === 1'b0, {"drv_en low ", when});
    check(done === 1'b0, {"done low ", when});
    check(seg_en === 1'b0, {"seg_en low ", when});
    check(code === FIRST_CODE[7:0], {"code back at 10 ", when});
  endtask

  // Release PD a quarter cycle after a rising edge and count falling edges up to the wake
  task automatic release_and_wake(output integer released, output integer wake);
    @(posedge clk);
    #250 pd = 1'b0;
    released = falls;
    wake = -1;
    repeat (WAKE_FALLS + 4) begin
      @(negedge clk);
      #1;
      if (drv_en && wake < 0)
        wake = falls - released;
    end
    check(wake == WAKE_FALLS, $sformatf("drivers enabled %0d falling edges after the release, not %0d", wake, WAKE_FALLS));
  endtask

  // One whole charge at a given NCH, checked against wake + 236 N_ch and the pulse count of every code
  task automatic whole_charge(input integer requested, input logic request_in_wake);
    integer steps, released, wake, done_fall, off_fall, limit, wrong;

    steps = requested == 0 ? 1 : requested;
    $display("logic: whole charge at NCH = %0d (N_ch = %0d)%s", requested, steps,
             request_in_wake ? ", segment request forced during the wake" : ", no forced request");
    pd = 1'b1;
    nch = requested[6:0];
    repeat (3) @(posedge clk);
    #1 check_safe("in power-down");
    clear_counts();
    watching = 1'b1;
    if (request_in_wake)
      force dut.seg_req = 1'b1;
    release_and_wake(released, wake);
    if (request_in_wake) begin
      check(seg_en === 1'b0 || falls - released > WAKE_FALLS, "seg_en held low through the wake");
      repeat (2) @(negedge clk);
      #1 check(seg_en === 1'b1, "seg_en set at the first falling edges of the ramp by a request held through the wake");
      release dut.seg_req;
    end

    // DONE, bounded by a cycle count
    limit = 236 * steps + 20;
    while (!done && limit > 0) begin
      @(negedge clk);
      #1 limit -= 1;
      // NCH changes during the charge are ignored
      if (limit == 100)
        nch = 7'd3;
    end
    done_fall = falls - released;
    check(done === 1'b1, $sformatf("DONE within %0d cycles", 236 * steps + 20));
    check(done_fall - wake == 236 * steps, $sformatf("DONE %0d falling edges after the wake, not 236 N_ch = %0d", done_fall - wake, 236 * steps));
    check(code == LAST_CODE - 1 || code == LAST_CODE, "code at DONE");

    // drivers off after the hold
    limit = HOLD_CYCLES + 10;
    while (drv_en && limit > 0) begin
      @(negedge clk);
      #1 limit -= 1;
    end
    off_fall = falls - released;
    check(!drv_en, "drivers off after the hold");
    check(off_fall - done_fall == HOLD_CYCLES, $sformatf("drivers off %0d cycles after DONE, not %0d", off_fall - done_fall, HOLD_CYCLES));
    repeat (3) @(posedge clk);
    #1 check(done === 1'b1 && code === LAST_CODE[7:0] && !drv_en && !seg_en, "DONE and code 246 held, switches off, until PD");
    watching = 1'b0;

    // every code gets exactly N_ch pulses, the last one the hold
    wrong = 0;
    for (int index = FIRST_CODE; index < LAST_CODE; index++)
      if (pulses[index] != steps) begin
        if (wrong == 0)
          check(1'b0, $sformatf("code %0d got %0d pulses, not %0d", index, pulses[index], steps));
        wrong += 1;
      end
    check(wrong == 0, $sformatf("%0d codes with a wrong pulse count", wrong));
    check(pulses[LAST_CODE] == HOLD_CYCLES, $sformatf("code 246 got %0d pulses, not %0d", pulses[LAST_CODE], HOLD_CYCLES));
    check(!segment_fell, "seg_en never falls while the drivers run");
    check(vc > 0.9 * LAST_CODE / 256.0 * dut.supply, $sformatf("reservoir at %0.3f V after the charge", vc));
    $display("logic: NCH = %0d done, wake %0d, DONE %0d falling edges after the release, reservoir %0.3f V, failures so far %0d",
             requested, wake, done_fall, vc, failures);
  endtask

  // PD asserted at a given delay after a rising edge, a given number of cycles into a charge
  task automatic power_down_at(input integer cycles, input real delay, input string where);
    integer released, wake, hold_cycles;

    $display("logic: PD asserted %0s", where);
    pd = 1'b1;
    nch = 7'd2;
    repeat (2) @(posedge clk);
    clear_counts();
    watching = 1'b1;
    release_and_wake(released, wake);
    repeat (cycles) @(posedge clk);
    #(delay) pd = 1'b1;
    #0.001 check_safe({"at once after PD ", where});
    watching = 1'b0;
    hold_cycles = 2;
    repeat (hold_cycles) @(posedge clk);
    #1 check_safe({"through PD ", where});

    // release again: the wake repeats and the ramp restarts from code 10
    clear_counts();
    watching = 1'b1;
    release_and_wake(released, wake);
    repeat (12) @(posedge clk);
    #1 check(code >= FIRST_CODE + 4 && code <= FIRST_CODE + 7, $sformatf("ramp restarted after PD %0s (code %0d)", where, code));
    watching = 1'b0;
  endtask

  initial begin
    $display("logic: controller RTL with the charger model, parameters from the file that +params= names");

    whole_charge(1, 1'b1);
    whole_charge(16, 1'b0);
    check(segment_joined, "big segment joins in the N_ch = 16 charge");
    whole_charge(37, 1'b0);
    whole_charge(127, 1'b0);
    check(!segment_joined, "big segment stays off in the N_ch = 127 charge");
    whole_charge(0, 1'b0);

    power_down_at(2, 100.0, "in the wake");
    power_down_at(30, 250.0, "while CLK is high in the ramp");
    power_down_at(30, 750.0, "while CLK is low in the ramp");
    power_down_at(30, 500.0, "at a falling CLK edge");
    power_down_at(30, 0.0, "at a rising CLK edge");
    power_down_at(236 * 2 + 10, 300.0, "in the hold");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
