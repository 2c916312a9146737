// Reset test of slitau_ctrl: unknown inputs before reset, no unknown output bit after the release

module reset_tb;

  localparam int OutputBits = 43;
  localparam int Conversions = 3;
  localparam int CycleLimit = 5000;

  logic clk, rst_n, en, diff, pwm_a, pwm_b, pwm_diff;
  logic exc, sign, valid, locked;
  logic [5:0] code_a, code_b;
  logic [8:0] count_a, count_b, count_diff;

  slitau_ctrl dut (.*);

  wire [OutputBits-1:0] outputs = {exc, code_a, code_b, count_a, count_b, count_diff, sign, valid, locked};
  logic [OutputBits-1:0] unknown = '0;
  logic released = 1'b0;
  int valids = 0;
  int cycles = 0;

  // Clock
  // clk stays unknown until reset is asserted, then toggles through the reset.
  initial begin
    clk = 1'bx;
    @(negedge rst_n);
    #5 clk = 1'b0;
    forever #5 clk = ~clk;
  end

  // Reset sequence
  initial begin
    {rst_n, en, diff, pwm_a, pwm_b, pwm_diff} = 'x;
    #20 rst_n = 1'b0;
    repeat (10) @(posedge clk);
    #2 {en, diff, pwm_a, pwm_b, pwm_diff} = '0;
    repeat (5) @(posedge clk);
    #2 rst_n = 1'b1;
    en = 1'b1;
    released = 1'b1;
  end

  // Front end
  // Each on-phase gets pulses of new widths, the last one a clip on branch B.
  int phase_index = 0;
  int width_a, width_b;
  always @(posedge exc) begin
    width_a = 1200 + 900 * phase_index;
    width_b = (phase_index == Conversions - 1) ? 6000 : 2500 + 400 * phase_index;
    phase_index++;
    fork
      begin
        #3 pwm_a = 1'b1;
        pwm_b = 1'b1;
        #(width_a) pwm_a = 1'b0;
        pwm_diff = 1'b1;
      end
      begin
        #3;
        #(width_b < 5000 ? width_b : 5001) pwm_b = 1'b0;
        pwm_diff = 1'b0;
      end
    join
  end

  always @(negedge exc) begin
    #3 {pwm_a, pwm_b, pwm_diff} = '0;
  end

  function automatic string bit_name(int i);
    if (i == 42) return "exc";
    if (i >= 36) return $sformatf("code_a[%0d]", i - 36);
    if (i >= 30) return $sformatf("code_b[%0d]", i - 30);
    if (i >= 21) return $sformatf("count_a[%0d]", i - 21);
    if (i >= 12) return $sformatf("count_b[%0d]", i - 12);
    if (i >= 3) return $sformatf("count_diff[%0d]", i - 3);
    if (i == 2) return "sign";
    if (i == 1) return "valid";
    return "locked";
  endfunction

  // Unknown output bits after the release
  always @(outputs or posedge clk or negedge clk) begin
    if (released) begin
      for (int i = 0; i < OutputBits; i++) begin
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
      end
    end
  end

  always @(posedge clk) begin
    if (released) begin
      cycles++;
      if (valid === 1'b1) valids++;
    end
  end

  initial begin
    wait (released);
    while (valids < Conversions && cycles < CycleLimit) @(posedge clk);
    if (valids < Conversions) $fatal(1, "only %0d conversions in %0d cycles after the release", valids, cycles);
    repeat (20) @(posedge clk);
    $display("conversions after the release: %0d in %0d cycles", valids, cycles);
    for (int i = 0; i < OutputBits; i++) begin
      if (unknown[i]) $display("unknown after the release: %s", bit_name(i));
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
