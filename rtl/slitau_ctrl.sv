// Range logic for the Slitau front end. It divides clk by 1000 into the
// excitation exc and counts every synchronised pulse in a 500-cycle window
// that trails the on-phase. During the off-phase a sequential divider gives
// the next ladder code, which aims at 80 % fill, halves after a clip and
// holds inside a dead band. Every enable restarts the search at code 1 after
// one full off-phase.

module slitau_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       diff,
    input  logic       pwm_a,
    input  logic       pwm_b,
    input  logic       pwm_diff,
    output logic       exc,
    output logic [5:0] code_a,
    output logic [5:0] code_b,
    output logic [8:0] count_a,
    output logic [8:0] count_b,
    output logic [8:0] count_diff,
    output logic       sign,
    output logic       valid,
    output logic       locked
);

  localparam int Period = 1000;
  localparam int OnStart = 500;
  localparam int QuotientBits = 18;
  localparam logic [8:0] CountMax = 9'd511;
  localparam logic [5:0] CodeMin = 6'd2;
  localparam logic [5:0] CodeMax = 6'd63;
  localparam logic [17:0] DeadBand = 18'd5;

  // Reset release
  // en is folded into the asynchronous clear, so a host may stop clk while
  // en is low and still restart from code 1 after a full off-phase.
  logic clear_n;
  logic [1:0] release_sync;
  logic run_n;

  assign clear_n = rst_n & en;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign run_n = release_sync[1];

  // Excitation divider
  logic [9:0] phase;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      phase <= '0;
      exc   <= 1'b0;
    end else begin
      phase <= (phase == 10'(Period - 1)) ? '0 : phase + 10'd1;
      exc   <= (phase >= 10'(OnStart - 1)) && (phase != 10'(Period - 1));
    end
  end

  // Input synchronisers
  logic [2:0] pwm_meta, pwm_sync;
  logic [1:0] diff_sync;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      pwm_meta  <= '0;
      pwm_sync  <= '0;
      diff_sync <= '0;
    end else begin
      pwm_meta  <= {pwm_diff, pwm_b, pwm_a};
      pwm_sync  <= pwm_meta;
      diff_sync <= {diff_sync[0], diff};
    end
  end

  // Count window
  // The window trails exc by the synchroniser depth, so it holds exactly the
  // 500 samples taken during the on-phase.
  logic [1:0] exc_delay;
  logic window, window_clear, window_last, conversion_start;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      exc_delay        <= '0;
      conversion_start <= 1'b0;
    end else begin
      exc_delay        <= {exc_delay[0], exc};
      conversion_start <= window_last;
    end
  end

  assign window       = exc_delay[1];
  assign window_clear = exc_delay[0] & ~exc_delay[1];
  assign window_last  = exc_delay[1] & ~exc_delay[0];

  // Pulse counters, index 0 = a, 1 = b, 2 = diff
  logic [8:0] width[3];
  logic [2:0] running, finished;
  logic [1:0] clipped;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      for (int i = 0; i < 3; i++) width[i] <= '0;
      running  <= '0;
      finished <= '0;
      clipped  <= '0;
    end else if (window_clear) begin
      for (int i = 0; i < 3; i++) width[i] <= '0;
      running  <= '0;
      finished <= '0;
      clipped  <= '0;
    end else if (window) begin
      for (int i = 0; i < 3; i++) begin
        if (!finished[i]) begin
          if (pwm_sync[i]) begin
            running[i] <= 1'b1;
            if (width[i] != CountMax) width[i] <= width[i] + 9'd1;
          end else if (running[i]) begin
            finished[i] <= 1'b1;
          end
        end
      end
      if (window_last) clipped <= pwm_sync[1:0] & ~finished[1:0];
    end
  end

  // Divider operands
  logic       mode_diff;
  logic [8:0] larger_count;
  logic [5:0] operand_code[2];
  logic [8:0] operand_count[2];
  logic       operand_clip[2];

  assign mode_diff = diff_sync[1];
  assign larger_count = (width[0] > width[1]) ? width[0] : width[1];

  always_comb begin
    operand_code[0]  = code_a;
    operand_code[1]  = code_b;
    operand_count[0] = mode_diff ? larger_count : width[0];
    operand_count[1] = width[1];
    operand_clip[0]  = mode_diff ? (clipped[0] | clipped[1]) : clipped[0];
    operand_clip[1]  = clipped[1];
  end

  // Restoring dividers, q = floor(code * 3200 / count)
  logic [QuotientBits-1:0] quotient[2];
  logic [8:0] remainder[2];
  logic [8:0] divisor[2];
  logic [9:0] trial[2];
  logic [4:0] steps;
  logic dividing, divide_done;

  always_comb begin
    for (int i = 0; i < 2; i++) begin
      trial[i] = {remainder[i], quotient[i][QuotientBits-1]};
    end
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      for (int i = 0; i < 2; i++) begin
        quotient[i]  <= '0;
        remainder[i] <= '0;
        divisor[i]   <= 9'd1;
      end
      steps       <= '0;
      dividing    <= 1'b0;
      divide_done <= 1'b0;
    end else if (conversion_start) begin
      for (int i = 0; i < 2; i++) begin
        quotient[i]  <= 18'(operand_code[i]) * 18'd3200;
        remainder[i] <= '0;
        divisor[i]   <= (operand_count[i] == 9'd0) ? 9'd1 : operand_count[i];
      end
      steps       <= 5'(QuotientBits);
      dividing    <= 1'b1;
      divide_done <= 1'b0;
    end else if (dividing) begin
      for (int i = 0; i < 2; i++) begin
        if (trial[i] >= {1'b0, divisor[i]}) begin
          remainder[i] <= 9'(trial[i] - {1'b0, divisor[i]});
          quotient[i]  <= {quotient[i][QuotientBits-2:0], 1'b1};
        end else begin
          remainder[i] <= trial[i][8:0];
          quotient[i]  <= {quotient[i][QuotientBits-2:0], 1'b0};
        end
      end
      steps       <= steps - 5'd1;
      dividing    <= (steps != 5'd1);
      divide_done <= (steps == 5'd1);
    end else begin
      divide_done <= 1'b0;
    end
  end

  // Code update rule
  function automatic logic [5:0] update(input logic [5:0] code, input logic [17:0] q,
                                        input logic clip);
    logic [17:0] scaled, error;
    logic [15:0] rounded;
    logic [5:0] moved;
    if (clip) begin
      update = (code[5:1] == 5'd0) ? 6'd1 : {1'b0, code[5:1]};
    end else begin
      scaled  = {9'd0, code, 3'b000};
      error   = (q >= scaled) ? q - scaled : scaled - q;
      rounded = 16'((q + 18'd4) >> 3);
      if (error < DeadBand) moved = code;
      else if (rounded > 16'(CodeMax)) moved = CodeMax;
      else moved = rounded[5:0];
      update = (moved < CodeMin) ? CodeMin : moved;
    end
  endfunction

  logic [5:0] new_code[2];
  logic new_locked;

  always_comb begin
    for (int i = 0; i < 2; i++) new_code[i] = update(operand_code[i], quotient[i], operand_clip[i]);
    if (mode_diff) new_locked = (new_code[0] == code_a) && !operand_clip[0];
    else
      new_locked = (new_code[0] == code_a) && (new_code[1] == code_b) &&
                   !operand_clip[0] && !operand_clip[1];
  end

  // Results and codes
  // Codes change one cycle after valid, so valid marks counts that belong to
  // the codes still on the outputs.
  logic [5:0] pending_a, pending_b;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      count_a    <= '0;
      count_b    <= '0;
      count_diff <= '0;
      sign       <= 1'b0;
      locked     <= 1'b0;
      valid      <= 1'b0;
      pending_a  <= 6'd1;
      pending_b  <= 6'd1;
      code_a     <= 6'd1;
      code_b     <= 6'd1;
    end else begin
      valid <= divide_done;
      if (divide_done) begin
        count_a    <= width[0];
        count_b    <= width[1];
        count_diff <= width[2];
        sign       <= width[0] > width[1];
        locked     <= new_locked;
        pending_a  <= new_code[0];
        pending_b  <= mode_diff ? new_code[0] : new_code[1];
      end
      if (valid) begin
        code_a <= pending_a;
        code_b <= pending_b;
      end
    end
  end

endmodule
