// DPWM code-to-duty line
`timescale 1ns / 1ps

module dpwm_transfer (
  input  logic [7:0] code,
  input  real        gain,
  input  real        offset,
  input  real        period,
  output real        duty
);

  real width;

  // Measured width = gain * code/256 of the period + offset, held inside the period
  always @* begin
    width = gain * code / 256.0 * period + offset;
    if (width < 0.0)
      duty = 0.0;
    else if (width > period)
      duty = 1.0;
    else
      duty = width / period;
  end

endmodule
