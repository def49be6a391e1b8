// Segmented power stage and its tank
`timescale 1ns / 1ps

module power_stage (
  input  logic clk,
  input  logic drv_en,
  input  logic seg_en,
  input  real  duty,
  input  real  period,
  input  real  supply,
  input  real  diode_drop,
  input  real  high_small,
  input  real  low_small,
  input  real  high_both,
  input  real  low_both,
  input  real  switching_small,
  input  real  switching_small_slope,
  input  real  switching_both,
  input  real  switching_both_slope,
  input  real  inductance,
  input  real  dcr,
  input  real  winding_shunt,
  input  real  capacitance,
  input  real  esr,
  output real  inductor_current,
  output real  reservoir_voltage,
  output real  supply_energy,
  output real  conduction_energy,
  output real  switching_energy,
  output real  high_side_current
);

  real cycle_duty;
  real cycle_charge;
  real cycle_total;
  real cycle_average;
  logic cycle_both;
  logic cycle_enabled;

  tank reservoir (
    .inductance(inductance),
    .dcr(dcr),
    .winding_shunt(winding_shunt),
    .capacitance(capacitance),
    .esr(esr),
    .winding_current(),
    .terminal_current(inductor_current),
    .reservoir_voltage(reservoir_voltage)
  );

  initial begin
    supply_energy = 0.0;
    conduction_energy = 0.0;
    switching_energy = 0.0;
    high_side_current = 0.0;
    cycle_average = 0.0;
    cycle_charge = 0.0;
    cycle_total = 0.0;
    cycle_duty = 0.0;
    cycle_both = 1'b0;
    cycle_enabled = 1'b0;
  end

  // Conduct through one switch and book its I^2 R_on
  task automatic conduct(input logic high, input real duration);
    real charge, square, resistance;

    if (cycle_both)
      resistance = high ? high_both : low_both;
    else
      resistance = high ? high_small : low_small;
    reservoir.run_phase(high ? supply : 0.0, resistance, duration, charge, square);
    conduction_energy += resistance * square;
    cycle_total += charge;
    if (high) begin
      supply_energy += supply * charge;
      cycle_charge += charge;
    end
  endtask

  // Freewheel through a body diode with both switches off, until the current stops
  task automatic freewheel(input real duration);
    real charge, square, slice;
    int unsigned index;

    slice = duration / 16.0;
    for (index = 0; index < 16; index++) begin
      if (inductor_current > 0.0) begin
        reservoir.run_phase(-diode_drop, 0.0, slice, charge, square);
        if (inductor_current < 0.0)
          reservoir.stop_current();
      end else if (inductor_current < 0.0) begin
        // the high-side diode returns the charge to PVDD
        reservoir.run_phase(supply + diode_drop, 0.0, slice, charge, square);
        supply_energy += supply * charge;
        if (inductor_current > 0.0)
          reservoir.stop_current();
      end
    end
  endtask

  // Run the part of the cycle from start to stop, both in seconds from the rising edge
  task automatic advance(input real start, input real stop);
    real on_end;

    if (!cycle_enabled || !drv_en) begin
      freewheel(stop - start);
      return;
    end
    on_end = cycle_duty * period;
    if (start < on_end)
      conduct(1'b1, (stop < on_end ? stop : on_end) - start);
    if (stop > on_end)
      conduct(1'b0, stop - (start > on_end ? start : on_end));
  endtask

  // Open each cycle just after the select register has moved, and book its switching energy
  always @(posedge clk) begin : open_cycle
    real energy;
    #1;
    high_side_current = cycle_charge / period;
    cycle_average = cycle_total / period;
    cycle_charge = 0.0;
    cycle_total = 0.0;
    cycle_duty = duty;
    cycle_both = seg_en;
    cycle_enabled = drv_en;
    // The fit against current can fall below zero at small currents, where the gates still cost energy, so a
    // negative value is taken as none.
    if (cycle_enabled) begin
      if (cycle_both)
        energy = switching_both + switching_both_slope * (cycle_average < 0.0 ? -cycle_average : cycle_average);
      else
        energy = switching_small + switching_small_slope * (cycle_average < 0.0 ? -cycle_average : cycle_average);
      switching_energy += energy > 0.0 ? energy : 0.0;
    end
    advance(0.0, 0.5 * period);
  end

  always @(negedge clk) begin
    #1;
    advance(0.5 * period, period);
  end

endmodule
