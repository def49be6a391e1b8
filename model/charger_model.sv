// Divrise charger, real-number model
`timescale 1ns / 1ps

module charger_model (
  input  logic       clk,
  input  logic       pd,
  input  logic [6:0] nch,
  output logic [7:0] code,
  output logic       drv_en,
  output logic       seg_en,
  output logic       done,
  output real        vc,
  output real        il,
  output real        e_in,
  output real        e_conduction,
  output real        e_switching,
  output real        e_control,
  output real        vsns
);

  // parameters, read at time zero from the file that +params= names
  real supply, period, diode_drop;
  real inductance, dcr, winding_shunt, capacitance, esr;
  real dpwm_gain, dpwm_offset;
  real high_small, low_small, high_both, low_both;
  real switching_small, switching_small_slope, switching_both, switching_both_slope;
  real control_power;
  real sensor_offset, sensor_gain, sensor_time_constant, vref;

  wire  seg_req;
  logic seg_hold;
  real  duty;
  real  supply_energy;
  real  high_side_current;

  task automatic read_parameters;
    string path, line, name;
    integer file, count;
    real value;
    integer index;
    logic [22:0] given;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "charger_model: no +params=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "charger_model: cannot open %s", path);
    given = '0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      count = $sscanf(line, "%s = %f", name, value);
      if (count != 2)
        $fatal(1, "charger_model: %s: unread line '%s'", path, line);
      if (name == "supply_v") begin supply = value; index = 0; end
      else if (name == "period_s") begin period = value; index = 1; end
      else if (name == "diode_drop_v") begin diode_drop = value; index = 2; end
      else if (name == "inductance_h") begin inductance = value; index = 3; end
      else if (name == "dcr_ohm") begin dcr = value; index = 4; end
      else if (name == "winding_shunt_ohm") begin winding_shunt = value; index = 5; end
      else if (name == "capacitance_f") begin capacitance = value; index = 6; end
      else if (name == "esr_ohm") begin esr = value; index = 7; end
      else if (name == "dpwm_gain") begin dpwm_gain = value; index = 8; end
      else if (name == "dpwm_offset_s") begin dpwm_offset = value; index = 9; end
      else if (name == "r_high_small_ohm") begin high_small = value; index = 10; end
      else if (name == "r_low_small_ohm") begin low_small = value; index = 11; end
      else if (name == "r_high_both_ohm") begin high_both = value; index = 12; end
      else if (name == "r_low_both_ohm") begin low_both = value; index = 13; end
      else if (name == "switching_small_j") begin switching_small = value; index = 14; end
      else if (name == "switching_small_j_per_a") begin switching_small_slope = value; index = 15; end
      else if (name == "switching_both_j") begin switching_both = value; index = 16; end
      else if (name == "switching_both_j_per_a") begin switching_both_slope = value; index = 17; end
      else if (name == "control_power_w") begin control_power = value; index = 18; end
      else if (name == "sensor_offset_v") begin sensor_offset = value; index = 19; end
      else if (name == "sensor_gain_v_per_a") begin sensor_gain = value; index = 20; end
      else if (name == "sensor_time_constant_s") begin sensor_time_constant = value; index = 21; end
      else if (name == "vref_v") begin vref = value; index = 22; end
      else $fatal(1, "charger_model: %s: unknown parameter %s", path, name);
      if (given[index])
        $fatal(1, "charger_model: %s: %s is given twice", path, name);
      given[index] = 1'b1;
    end
    $fclose(file);
    if (!(&given))
      $fatal(1, "charger_model: %s lacks %0d of the model's %0d parameters", path, $countones(~given), $bits(given));
  endtask

  initial read_parameters();

  // synthesisable controller
  controller u_controller (
    .clk(clk),
    .pd(pd),
    .nch(nch),
    .seg_req(seg_req),
    .select(code),
    .drv_en(drv_en),
    .seg_en(seg_en),
    .seg_hold(seg_hold),
    .done(done),
    .parity(),
    .ramp_run(),
    .ramp_slow()
  );

  dpwm_transfer u_dpwm (
    .code(code),
    .gain(dpwm_gain),
    .offset(dpwm_offset),
    .period(period),
    .duty(duty)
  );

  power_stage u_stage (
    .clk(clk),
    .drv_en(drv_en),
    .seg_en(seg_en),
    .duty(duty),
    .period(period),
    .supply(supply),
    .diode_drop(diode_drop),
    .high_small(high_small),
    .low_small(low_small),
    .high_both(high_both),
    .low_both(low_both),
    .switching_small(switching_small),
    .switching_small_slope(switching_small_slope),
    .switching_both(switching_both),
    .switching_both_slope(switching_both_slope),
    .inductance(inductance),
    .dcr(dcr),
    .winding_shunt(winding_shunt),
    .capacitance(capacitance),
    .esr(esr),
    .inductor_current(il),
    .reservoir_voltage(vc),
    .supply_energy(supply_energy),
    .conduction_energy(e_conduction),
    .switching_energy(e_switching),
    .high_side_current(high_side_current)
  );

  segment_sensor u_sensor (
    .clk(clk),
    .pd(pd),
    .seg_hold(seg_hold),
    .high_side_current(high_side_current),
    .offset(sensor_offset),
    .gain(sensor_gain),
    .time_constant(sensor_time_constant),
    .threshold(vref),
    .period(period),
    .sensed_voltage(vsns),
    .request(seg_req)
  );

  // Book the control power by half cycles while awake
  initial e_control = 0.0;
  always @(clk) begin
    #1;
    if (!pd)
      e_control += 0.5 * control_power * period;
  end

  always @* e_in = supply_energy + e_switching + e_control;

endmodule
