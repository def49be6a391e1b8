// Whole charge and window run of the model
`timescale 1ns / 1ps

module model_bench;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [6:0] nch;
  wire  [7:0] code;
  wire        drv_en, seg_en, done;
  real        vc, il, e_in, e_conduction, e_switching, e_control, vsns;

  integer steps_per_code, window_code, window_steps, cycle_limit, cycles;
  real    capacitance, inductance;
  real    window_start[0:2];
  real    window_end[0:2];
  real    window_loss_start[0:2];
  logic   window_open, window_closed;
  real    done_voltage, done_cycle, wake_cycle, segment_cycle;
  real    stored, window_stored, window_drawn;

  charger_model dut (
    .clk(clk), .pd(pd), .nch(nch), .code(code), .drv_en(drv_en), .seg_en(seg_en), .done(done),
    .vc(vc), .il(il), .e_in(e_in), .e_conduction(e_conduction), .e_switching(e_switching),
    .e_control(e_control), .vsns(vsns)
  );

  // 1 MHz clock, rising at 0.5 us and every 1 us after
  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500 clk = 1'b0;
      #500;
    end
  end

  // Sample the energies at each rising edge, once the select register has moved and before the cycle runs
  always @(posedge clk) begin
    #0.5;
    cycles += 1;
    if (!window_open && code == window_code && drv_en) begin
      window_open = 1'b1;
      $display("model_bench: window opens at cycle %0d, code %0d", cycles, code);
      window_start[0] = e_in;
      window_start[1] = vc;
      window_start[2] = il;
      window_loss_start[0] = e_conduction;
      window_loss_start[1] = e_switching;
      window_loss_start[2] = e_control;
    end
    if (window_open && !window_closed && code == window_code + window_steps) begin
      window_closed = 1'b1;
      $display("model_bench: window closes at cycle %0d, code %0d", cycles, code);
      window_end[0] = e_in;
      window_end[1] = vc;
      window_end[2] = il;
    end
  end

  always @(posedge drv_en) wake_cycle = cycles;
  always @(posedge seg_en) segment_cycle = cycles;
  always @(posedge done) begin
    done_voltage = vc;
    done_cycle = cycles;
  end

  initial begin
    if (!$value$plusargs("nch=%d", steps_per_code))
      $fatal(1, "model_bench: no +nch=N given");
    if (!$value$plusargs("window=%d", window_code))
      window_code = 128;
    if (!$value$plusargs("steps=%d", window_steps))
      window_steps = 4;
    nch = steps_per_code[6:0];
    cycles = 0;
    window_open = 1'b0;
    window_closed = 1'b0;
    segment_cycle = -1;
    $display("model_bench: N_ch = %0d, window of %0d codes from code %0d", steps_per_code, window_steps, window_code);

    // release PD at 1.2 us and run until the drivers are off after the hold, bounded by a cycle count
    cycle_limit = 300 + 236 * (steps_per_code == 0 ? 1 : steps_per_code) + 64;
    #1200 pd = 1'b0;
    wait (drv_en);
    while (!(done && !drv_en) && cycles < cycle_limit)
      @(posedge clk);
    repeat (2) @(posedge clk);
    #2;
    if (!done || drv_en)
      $fatal(1, "model_bench: the charge did not end within %0d cycles", cycle_limit);

    capacitance = dut.capacitance;
    inductance = dut.inductance;
    stored = 0.5 * capacitance * vc * vc + 0.5 * inductance * il * il;
    $display("input_uj = %.6f", e_in * 1e6);
    $display("stored_uj = %.6f", stored * 1e6);
    $display("conduction_uj = %.6f", e_conduction * 1e6);
    $display("switching_uj = %.6f", e_switching * 1e6);
    $display("control_uj = %.6f", e_control * 1e6);
    $display("tank_uj = %.6f", (e_in - e_switching - e_control - e_conduction - stored) * 1e6);
    $display("full_eff_pct = %.4f", 100.0 * stored / e_in);
    $display("input_power_mw = %.6f", e_in / ((done_cycle - wake_cycle + 64) * dut.period) * 1e3);
    $display("vc_done_v = %.6f", done_voltage);
    $display("done_cycles = %0d", $rtoi(done_cycle - wake_cycle));
    $display("segment_cycles = %0d", segment_cycle < 0 ? -1 : $rtoi(segment_cycle - wake_cycle));
    if (!window_closed)
      $fatal(1, "model_bench: the window from code %0d never closed", window_code);
    window_drawn = window_end[0] - window_start[0];
    window_stored = 0.5 * capacitance * (window_end[1] ** 2 - window_start[1] ** 2)
                    + 0.5 * inductance * (window_end[2] ** 2 - window_start[2] ** 2);
    $display("window_eff_pct = %.4f", 100.0 * window_stored / window_drawn);
    $display("window_power_mw = %.6f", window_drawn / (window_steps * steps_per_code * dut.period) * 1e3);
    $finish;
  end

endmodule
