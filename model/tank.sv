// Inductor and reservoir tank
`timescale 1ns / 1ps

module tank (
  input  real inductance,
  input  real dcr,
  input  real winding_shunt,
  input  real capacitance,
  input  real esr,
  output real winding_current,
  output real terminal_current,
  output real reservoir_voltage
);

  real last_resistance;
  real last_source;

  initial begin
    winding_current = 0.0;
    reservoir_voltage = 0.0;
    terminal_current = 0.0;
    last_resistance = 0.0;
    last_source = 0.0;
  end

  // Current into the switch-node side of the winding and its shunt. The shunt carries the winding's voltage, which
  // is the source less the reservoir and every series drop.
  function automatic real terminal(input real source, input real switch_resistance, input real current, input real voltage);
    real series;
    series = switch_resistance + dcr + esr;
    return (winding_shunt * current + source - voltage) / (winding_shunt + series);
  endfunction

  // Advance the state exactly for a fixed source behind a fixed resistance. The equilibrium of every phase is no
  // current and the reservoir at the source, so only the deviation from it goes through exp(A t).
  task automatic step(input real source, input real switch_resistance, input real duration);
    real series, k, a11, a12, a21, a22, half_trace, determinant, discriminant, root;
    real decay, even, odd, deviation_current, deviation_voltage;

    if (duration <= 0.0)
      return;
    series = switch_resistance + dcr + esr;
    k = 1.0 / (winding_shunt + series);
    a11 = -series * winding_shunt * k / inductance;
    a12 = -winding_shunt * k / inductance;
    a21 = winding_shunt * k / capacitance;
    a22 = -k / capacitance;

    // matrix exponential of the 2 by 2 system
    half_trace = 0.5 * (a11 + a22);
    determinant = a11 * a22 - a12 * a21;
    discriminant = half_trace * half_trace - determinant;
    decay = $exp(half_trace * duration);
    if (discriminant > 1e-12 * determinant) begin
      root = $sqrt(discriminant);
      even = $cosh(root * duration);
      odd = $sinh(root * duration) / root;
    end else if (discriminant < -1e-12 * determinant) begin
      root = $sqrt(-discriminant);
      even = $cos(root * duration);
      odd = $sin(root * duration) / root;
    end else begin
      even = 1.0;
      odd = duration;
    end

    deviation_current = winding_current;
    deviation_voltage = reservoir_voltage - source;
    winding_current = decay * ((even + odd * (a11 - half_trace)) * deviation_current + odd * a12 * deviation_voltage);
    reservoir_voltage = source + decay * (odd * a21 * deviation_current + (even + odd * (a22 - half_trace)) * deviation_voltage);
    terminal_current = terminal(source, switch_resistance, winding_current, reservoir_voltage);
    last_resistance = switch_resistance;
    last_source = source;
  endtask

  // Run one phase and return its charge and the integral of the squared current (Simpson, from the exact midpoint)
  task automatic run_phase(input real source, input real switch_resistance, input real duration,
                           output real charge, output real square);
    real start_voltage, start_current, middle_current;

    charge = 0.0;
    square = 0.0;
    if (duration <= 0.0)
      return;
    start_voltage = reservoir_voltage;
    start_current = terminal(source, switch_resistance, winding_current, reservoir_voltage);
    step(source, switch_resistance, 0.5 * duration);
    middle_current = terminal_current;
    step(source, switch_resistance, 0.5 * duration);
    charge = capacitance * (reservoir_voltage - start_voltage);
    square = duration / 6.0 * (start_current * start_current + 4.0 * middle_current * middle_current
                               + terminal_current * terminal_current);
  endtask

  // Drop the current to zero once a freewheeling diode stops conducting
  task automatic stop_current;
    winding_current = 0.0;
    terminal_current = 0.0;
  endtask

endmodule
