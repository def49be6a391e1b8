// Controller for d_cosim

`timescale 1ns / 1ps

module controller_cosim #(
  parameter logic [7:0] START_CODE = 8'd10
) (
  input  logic [9:0]  inputs,
  output logic [14:0] outputs
);

  controller #(.START_CODE(START_CODE)) core (
    .clk      (inputs[9]),
    .pd       (inputs[8]),
    .nch      (inputs[7:1]),
    .seg_req  (inputs[0]),
    .select   (outputs[14:7]),
    .drv_en   (outputs[6]),
    .seg_en   (outputs[5]),
    .seg_hold (outputs[4]),
    .done     (outputs[3]),
    .parity   (outputs[2]),
    .ramp_run (outputs[1]),
    .ramp_slow(outputs[0])
  );

endmodule
