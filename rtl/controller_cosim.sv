// Controller for d_cosim

`timescale 1ns / 1ps

module controller_cosim #(
  parameter logic [7:0] START_CODE = 8'd10
) (
  input  logic [9:0]  inputs,
  output logic [11:0] outputs
);

  controller #(.START_CODE(START_CODE)) core (
    .clk     (inputs[9]),
    .pd      (inputs[8]),
    .nch     (inputs[7:1]),
    .seg_req (inputs[0]),
    .code    (outputs[11:4]),
    .drv_en  (outputs[3]),
    .seg_en  (outputs[2]),
    .seg_hold(outputs[1]),
    .done    (outputs[0])
  );

endmodule
