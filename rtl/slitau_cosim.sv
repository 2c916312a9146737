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

  // Flags in step with the codes
  // d_cosim posts the output changes of one analog step with one output call
  // per clock edge, and a later call in the same step cancels what the earlier
  // ones posted. locked, which rose one clock before the codes moved, then
  // never reached the analog side. So every flag changes on the edge that moves
  // the codes: sign and locked keep their old value for the cycle in which
  // valid is high, and the one-cycle valid becomes a level that toggles once
  // per conversion. A clear still reaches them at once, with the codes.
  logic sign_before, locked_before, valid_toggle;

  always_ff @(posedge din[0]) begin
    sign_before   <= sign;
    locked_before <= locked;
    if (valid) valid_toggle <= ~valid_toggle;
  end

  assign dout = {valid ? sign_before : sign, valid ? locked_before : locked, valid_toggle,
                 code_b, code_a, exc};

endmodule
