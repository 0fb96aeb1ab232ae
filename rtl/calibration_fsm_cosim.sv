`timescale 1ns / 1ps

// d_cosim maps the first node of each port list to the vector's msb
module calibration_fsm_cosim (
    input  logic [ 6:0] in_vec,  // clk rst_n en above band c2 c3
    output logic [19:0] out_vec  // osc_on tailcode done shortfall base1 base2 extra1 code1 code2 bypass bypass_n
);

  calibration_fsm fsm (
      .clk      (in_vec[6]),
      .rst_n    (in_vec[5]),
      .en       (in_vec[4]),
      .above    (in_vec[3]),
      .band     (in_vec[2]),
      .c2       (in_vec[1]),
      .c3       (in_vec[0]),
      .osc_on   (out_vec[19]),
      .tailcode (out_vec[18:15]),
      .done     (out_vec[14]),
      .shortfall(out_vec[13]),
      .base1    (out_vec[12]),
      .base2    (out_vec[11]),
      .extra1   (out_vec[10]),
      .code1    (out_vec[9:6]),
      .code2    (out_vec[5:2]),
      .bypass   (out_vec[1]),
      .bypass_n (out_vec[0])
  );

endmodule
