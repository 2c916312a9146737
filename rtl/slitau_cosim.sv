// d_cosim wrapper for slitau_ctrl with one input and one output vector

module slitau_cosim (
    input  logic [6:0]  din,
    output logic [15:0] dout
);

  logic [5:0] code_a, code_b;
  logic exc, sign, valid, locked;

  /* verilator lint_off PINCONNECTEMPTY */
  slitau_ctrl ctrl (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .en        (din[2]),
      .diff      (din[3]),
      .pwm_a     (din[4]),
      .pwm_b     (din[5]),
      .pwm_diff  (din[6]),
      .exc       (exc),
      .code_a    (code_a),
      .code_b    (code_b),
      .count_a   (),
      .count_b   (),
      .count_diff(),
      .sign      (sign),
      .valid     (valid),
      .locked    (locked)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign dout = {sign, locked, valid, code_b, code_a, exc};

endmodule
