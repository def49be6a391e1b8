// Sensor, averager and segment latch
`timescale 1ns / 1ps

module segment_sensor (
  input  logic clk,
  input  logic pd,
  input  logic seg_hold,
  input  real  high_side_current,
  input  real  offset,
  input  real  gain,
  input  real  time_constant,
  input  real  threshold,
  input  real  period,
  output real  sensed_voltage,
  output logic request
);

  initial begin
    sensed_voltage = 0.0;
    request = 1'b0;
  end

  // Preset the averager in power-down
  always @(posedge pd) begin
    sensed_voltage = offset;
    request = 1'b0;
  end

  // Average the sensed current over one more cycle, then set the latch on a trip unless it is held
  always @(posedge clk) begin
    #2;
    if (pd) begin
      sensed_voltage = offset;
      request = 1'b0;
    end else begin
      sensed_voltage += (offset + gain * high_side_current - sensed_voltage) * (1.0 - $exp(-period / time_constant));
      if (seg_hold)
        request = 1'b0;
      else if (sensed_voltage >= threshold)
        request = 1'b1;
    end
  end

  // Clear the latch at once while it is held
  always @(posedge seg_hold)
    request = 1'b0;

endmodule
