// Range logic for the Slitau front end. It divides clk by 1000 into the
// excitation exc and measures each synchronised pulse as the longest run of
// high samples in a 500-cycle window that trails the on-phase. During the
// off-phase a sequential divider gives the next ladder code, which aims at
// 80 % fill, halves after a clip and holds inside a dead band of exactly
// 0.625 codes. Every enable, and every change of diff, restarts the search at
// code 1 after one full off-phase.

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
  localparam logic [8:0] LockCount = 9'd300;

  // Reset release and mode
  // en is folded into the asynchronous clear, so a host may stop clk while
  // en is low and still restart from code 1 after a full off-phase. A change
  // of the synchronised diff pulls the release chain low for one cycle, which
  // clears the controller as en low does, so no conversion mixes two modes.
  logic clear_n;
  logic [1:0] release_sync;
  logic [1:0] diff_sync;
  logic mode_diff;
  logic mode_change;
  logic run_n;

  assign clear_n = rst_n & en;
  assign mode_change = diff_sync[1] ^ mode_diff;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      release_sync <= 2'b00;
      diff_sync    <= 2'b00;
      mode_diff    <= 1'b0;
    end else begin
      release_sync <= mode_change ? 2'b00 : {release_sync[0], 1'b1};
      diff_sync    <= {diff_sync[0], diff};
      mode_diff    <= diff_sync[1];
    end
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

  // Pulse synchronisers
  logic [2:0] pwm_meta, pwm_sync;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      pwm_meta <= '0;
      pwm_sync <= '0;
    end else begin
      pwm_meta <= {pwm_diff, pwm_b, pwm_a};
      pwm_sync <= pwm_meta;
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
  // width holds the longest run of high samples so far, so a glitch before or
  // after the pulse is not counted. A run still high at the window's end that
  // is at least as long as every earlier run is a clip.
  logic [8:0] width[3];
  logic [8:0] run[3];
  logic [8:0] run_next[3];
  logic [1:0] clipped;

  always_comb begin
    for (int i = 0; i < 3; i++) begin
      if (!pwm_sync[i]) run_next[i] = '0;
      else if (run[i] == CountMax) run_next[i] = CountMax;
      else run_next[i] = run[i] + 9'd1;
    end
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      for (int i = 0; i < 3; i++) begin
        width[i] <= '0;
        run[i]   <= '0;
      end
      clipped <= '0;
    end else if (window_clear) begin
      for (int i = 0; i < 3; i++) begin
        width[i] <= '0;
        run[i]   <= '0;
      end
      clipped <= '0;
    end else if (window) begin
      for (int i = 0; i < 3; i++) begin
        run[i] <= run_next[i];
        if (run_next[i] > width[i]) width[i] <= run_next[i];
      end
      if (window_last) begin
        for (int i = 0; i < 2; i++) clipped[i] <= pwm_sync[i] && (run_next[i] >= width[i]);
      end
    end
  end

  // Divider operands
  logic [8:0] larger_count;
  logic [5:0] operand_code[2];
  logic [8:0] operand_count[2];
  logic       operand_clip[2];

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
  // The band test needs the remainder: with the quotient 5 eighths below the
  // code, a non-zero remainder puts the exact target inside the band.
  function automatic logic inside_band(input logic [5:0] code, input logic [17:0] q,
                                       input logic [8:0] r);
    logic [17:0] scaled;
    scaled = {9'd0, code, 3'b000};
    if (q >= scaled) inside_band = (q - scaled) < DeadBand;
    else inside_band = ((scaled - q) < DeadBand) || (((scaled - q) == DeadBand) && (r != 9'd0));
  endfunction

  function automatic logic [5:0] update(input logic [5:0] code, input logic [17:0] q,
                                        input logic hold, input logic clip);
    logic [15:0] rounded;
    logic [5:0] moved;
    if (clip) begin
      update = (code[5:1] == 5'd0) ? 6'd1 : {1'b0, code[5:1]};
    end else begin
      rounded = 16'((q + 18'd4) >> 3);
      if (hold) moved = code;
      else if (rounded > 16'(CodeMax)) moved = CodeMax;
      else moved = rounded[5:0];
      update = (moved < CodeMin) ? CodeMin : moved;
    end
  endfunction

  // Locked also needs the code to stay: at code 1 the clamp moves a target
  // that lies inside the band. In differential mode a dead comparator on one
  // branch must not pass for a lock on the other.
  logic [5:0] new_code[2];
  logic in_band[2];
  logic branch_locked[2];
  logic both_pulses;
  logic new_locked;

  always_comb begin
    for (int i = 0; i < 2; i++) begin
      in_band[i] = inside_band(operand_code[i], quotient[i], remainder[i]);
      new_code[i] = update(operand_code[i], quotient[i], in_band[i], operand_clip[i]);
      branch_locked[i] = in_band[i] && !operand_clip[i] && (operand_count[i] >= LockCount)
                         && (new_code[i] == operand_code[i]);
    end
    both_pulses = (width[0] != '0) && (width[1] != '0);
    new_locked = mode_diff ? (branch_locked[0] && both_pulses) : (branch_locked[0] && branch_locked[1]);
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
