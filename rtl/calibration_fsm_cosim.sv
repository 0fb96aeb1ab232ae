`timescale 1ns / 1ps

// d_cosim maps the first node of each port list to the vector's msb
module calibration_fsm_cosim (
    input  logic [3:0] in_vec,  // clk rst_n en above
    output logic [6:0] out_vec  // osc_on tailcode[3:0] done shortfall
);

  calibration_fsm fsm (
      .clk      (in_vec[3]),
      .rst_n    (in_vec[2]),
      .en       (in_vec[1]),
      .above    (in_vec[0]),
      .osc_on   (out_vec[6]),
      .tailcode (out_vec[5:2]),
      .done     (out_vec[1]),
      .shortfall(out_vec[0])
  );

endmodule
