// Calibration engine of the BABRA converter: radices from forced frames, then the calibrated code.
module babra_cal (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [12:0]        raw,
  input  logic               rdy,
  input  logic               start,
  output logic               fen,
  output logic               fstg,
  output logic               fbit,
  output logic signed [29:0] code,
  output logic               code_valid,
  output logic [17:0]        ra1,
  output logic [17:0]        ra2,
  output logic               done,
  output logic               reject
);

  // CONSTANTS, 16 FRACTIONAL BITS
  localparam logic [17:0] RADIX_START = 18'd119276;       // 1.82
  localparam logic [17:0] RADIX_HIGH  = 18'd127795;       // 1.95
  localparam logic [17:0] RADIX_LOW   = 18'd111411;       // 1.70
  localparam logic [26:0] FULL_GAIN   = 27'd86563855;     // 1.82^12
  localparam logic signed [19:0] RADIX_FLOOR   = 20'sd106496;  // 1.625
  localparam logic signed [19:0] RADIX_CEILING = 20'sd131072;  // 2.0
  localparam logic [27:0] UNIT        = 28'd65536;
  localparam logic signed [31:0] WIDENING = 32'sd1048576; // 16 codes
  localparam logic [9:0]  UPDATES     = 10'd512;          // 256 a stage
  localparam logic [9:0]  WINDOW_FROM = 10'd8;            // 4 a stage

  // WORD CAPTURE
  // RDY passes two synchronising flip-flops and RAW is taken one cycle later,
  // at most three clk periods after RDY rises, so RAW must hold that long.
  logic [2:0]  ready;
  logic        arrived;
  logic [12:0] word;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ready   <= '0;
      arrived <= 1'b0;
      word    <= '0;
    end else begin
      ready   <= {ready[1:0], rdy};
      arrived <= ready[1] && !ready[2];
      if (ready[1] && !ready[2])
        word <= raw;
    end

  // FORCED FRAMES
  // The pattern runs stage 1 forced to 1 and to 0, then stage 2 likewise.
  // The first word after every change of FEN, FSTG or FBIT is dropped,
  // because the change can land on either side of the converter's latch in h15.
  logic        begin_cal, end_cal, release_pair;
  logic        collecting, discard, holding;
  logic [12:0] word_one, word_zero;
  logic        pair_ready, pair_stage;
  logic [12:0] pair_one, pair_zero;
  logic        normal_word;

  assign normal_word = arrived && !discard && !fen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fen        <= 1'b0;
      fstg       <= 1'b0;
      fbit       <= 1'b0;
      collecting <= 1'b0;
      discard    <= 1'b1;
      holding    <= 1'b0;
      word_one   <= '0;
      word_zero  <= '0;
      pair_ready <= 1'b0;
      pair_stage <= 1'b0;
      pair_one   <= '0;
      pair_zero  <= '0;
    end else if (begin_cal) begin
      fen        <= 1'b1;
      fstg       <= 1'b0;
      fbit       <= 1'b1;
      collecting <= 1'b1;
      discard    <= 1'b1;
      holding    <= 1'b0;
      pair_ready <= 1'b0;
    end else if (end_cal) begin
      fen        <= 1'b0;
      fstg       <= 1'b0;
      fbit       <= 1'b0;
      collecting <= 1'b0;
      discard    <= 1'b1;
      holding    <= 1'b0;
      pair_ready <= 1'b0;
    end else begin
      if (release_pair)
        pair_ready <= 1'b0;

      if (arrived) begin
        if (discard)
          discard <= 1'b0;
        else if (collecting && !holding) begin
          if (fbit) begin
            word_one <= word;
            fbit     <= 1'b0;
            discard  <= 1'b1;
          end else begin
            word_zero <= word;
            holding   <= 1'b1;
          end
        end
      end

      // hand the pair over once the arithmetic has taken the last one
      if (holding && !pair_ready) begin
        pair_ready <= 1'b1;
        pair_stage <= fstg;
        pair_one   <= word_one;
        pair_zero  <= word_zero;
        holding    <= 1'b0;
        fstg       <= !fstg;
        fbit       <= 1'b1;
        discard    <= 1'b1;
      end
    end

  // SHARED MULTIPLIER
  // The 28-bit operand goes in as two 14-bit halves on successive cycles,
  // each half and the radix from registers, and the partial products are
  // added on a fourth cycle, so no path holds more than one 18 x 18 multiply
  // or one wide add.
  typedef enum logic [3:0] {WEIGHT, DIVIDE, SCALE, IDLE, CONVERT, WAIT_PAIR, ERROR, BOUND, LIMITS, MARGIN, CHECK} step_t;

  step_t       step;
  logic [4:0]  index;
  logic [1:0]  phase;
  logic [27:0] multiplicand;
  logic [17:0] multiplier;
  logic [13:0] operand_half;
  logic [17:0] operand_radix;
  logic        multiplying;
  logic [31:0] upper_part, lower_part;
  logic [31:0] product;
  logic [28:0] result;

  logic [27:0] weight [1:13];            // bit k is worth W(k)
  logic [26:0] scaled [1:13];            // W(k) 1.82^12 / W(1)
  logic [17:0] scale;
  logic [4:0]  first;                    // first bit of the forced pair's code

  assign first = pair_stage ? 5'd2 : 5'd1;

  always_comb begin
    multiplicand = weight[first + 5'd1];
    multiplier   = index[0] ? RADIX_LOW : RADIX_HIGH;
    case (step)
      WEIGHT: begin
        multiplicand = weight[index + 5'd1];
        multiplier   = index[0] ? ra1 : ra2;      // residue index + 1 is made by stage 1 when even
      end
      SCALE: begin
        multiplicand = weight[index];
        multiplier   = scale;
      end
      default: ;
    endcase
  end

  assign multiplying  = step == WEIGHT || step == SCALE || step == BOUND;
  assign product      = operand_half * operand_radix;
  assign result       = 29'(({upper_part, 14'd0} + {14'd0, lower_part}) >> 16);

  // FORCED PAIR CHECKS
  logic        flat_one, flat_zero;
  logic        bit_one, bit_zero;
  logic [3:0]  position;                 // bit k of a word is word[13 - k]

  assign position = 4'(5'd13 - index);

  always_comb begin
    if (pair_stage) begin
      flat_one  = pair_one[10:0] == '0 || pair_one[10:0] == '1;
      flat_zero = pair_zero[10:0] == '0 || pair_zero[10:0] == '1;
    end else begin
      flat_one  = pair_one[11:0] == '0 || pair_one[11:0] == '1;
      flat_zero = pair_zero[11:0] == '0 || pair_zero[11:0] == '1;
    end
    bit_one  = pair_one[position];
    bit_zero = pair_zero[position];
  end

  // ARITHMETIC SEQUENCE
  logic               start_last, start_request;
  logic               calibrating, finishing;
  logic [9:0]         updates;
  logic [17:0]        saved1, saved2;
  logic signed [31:0] sum, limit_low, limit_high;
  logic signed [17:0] rounded;
  logic signed [19:0] next_radix;
  logic [28:0]        bound_high, bound_low;
  logic [27:0]        remainder;
  logic [28:0]        trial;
  logic [17:0]        dividend;
  logic [12:0]        converting;
  logic signed [31:0] term;

  assign trial = {remainder, dividend[17]};
  assign term  = {5'd0, scaled[index]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step          <= WEIGHT;
      index         <= 5'd12;
      phase         <= '0;
      operand_half  <= '0;
      operand_radix <= '0;
      upper_part    <= '0;
      lower_part    <= '0;
      ra1           <= RADIX_START;
      ra2           <= RADIX_START;
      saved1        <= RADIX_START;
      saved2        <= RADIX_START;
      scale         <= '0;
      remainder     <= '0;
      dividend      <= '0;
      sum           <= '0;
      limit_low     <= '0;
      limit_high    <= '0;
      rounded       <= '0;
      next_radix    <= '0;
      bound_high    <= '0;
      bound_low     <= '0;
      converting    <= '0;
      updates       <= '0;
      calibrating   <= 1'b0;
      finishing     <= 1'b0;
      start_last    <= 1'b0;
      start_request <= 1'b0;
      done          <= 1'b0;
      reject        <= 1'b0;
      code          <= '0;
      code_valid    <= 1'b0;
      begin_cal     <= 1'b0;
      end_cal       <= 1'b0;
      release_pair  <= 1'b0;
      for (int k = 1; k <= 13; k++) begin
        weight[k] <= UNIT;
        scaled[k] <= '0;
      end
    end else begin
      start_last   <= start;
      code_valid   <= 1'b0;
      begin_cal    <= 1'b0;
      end_cal      <= 1'b0;
      release_pair <= 1'b0;
      if (start && !start_last && !calibrating && !finishing)
        start_request <= 1'b1;

      if (multiplying) begin
        phase <= phase + 2'd1;
        case (phase)
          2'd0: begin
            operand_half  <= multiplicand[27:14];
            operand_radix <= multiplier;
          end
          2'd1: begin
            upper_part   <= product;
            operand_half <= multiplicand[13:0];
          end
          2'd2: lower_part <= product;
          default: ;
        endcase
      end

      case (step)
        // W(k) = W(k+1) r(k+1), from k = 12 down to 1
        WEIGHT: begin
          if (phase == 2'd3) begin
            weight[index] <= result[27:0];
            index <= index - 5'd1;
            if (index == 5'd1) begin
              if (calibrating)
                step <= WAIT_PAIR;
              else begin
                step      <= DIVIDE;
                index     <= '0;
                remainder <= {3'd0, FULL_GAIN[26:2]};
                dividend  <= {FULL_GAIN[1:0], 16'd0};
                scale     <= '0;
              end
            end
          end
        end

        // 1.82^12 / W(1) by restoring division, one quotient bit a cycle
        DIVIDE: begin
          if (trial >= {1'b0, weight[1]}) begin
            remainder <= trial[27:0] - weight[1];
            scale     <= {scale[16:0], 1'b1};
          end else begin
            remainder <= trial[27:0];
            scale     <= {scale[16:0], 1'b0};
          end
          dividend <= dividend << 1;
          index    <= index + 5'd1;
          if (index == 5'd17) begin
            step  <= SCALE;
            index <= 5'd1;
          end
        end

        SCALE: begin
          if (phase == 2'd3) begin
            scaled[index] <= result[26:0];
            index <= index + 5'd1;
            if (index == 5'd13) begin
              step <= IDLE;
              if (finishing) begin
                finishing <= 1'b0;
                done      <= 1'b1;
              end
            end
          end
        end

        IDLE: begin
          if (start_request) begin
            start_request <= 1'b0;
            saved1        <= ra1;
            saved2        <= ra2;
            ra1           <= RADIX_START;
            ra2           <= RADIX_START;
            calibrating   <= 1'b1;
            updates       <= '0;
            done          <= 1'b0;
            reject        <= 1'b0;
            begin_cal     <= 1'b1;
            step          <= WEIGHT;
            index         <= 5'd12;
          end else if (normal_word) begin
            converting <= word;
            sum        <= '0;
            index      <= 5'd1;
            step       <= CONVERT;
          end
        end

        // code = sum of (2 bk - 1) times the scaled weight
        CONVERT: begin
          if (converting[position])
            sum <= sum + term;
          else
            sum <= sum - term;
          index <= index + 5'd1;
          if (index == 5'd13) begin
            code       <= 30'(converting[0] ? sum + term : sum - term);
            code_valid <= 1'b1;
            step       <= IDLE;
          end
        end

        WAIT_PAIR: begin
          if (pair_ready) begin
            sum   <= '0;
            index <= first;
            step  <= ERROR;
          end
        end

        // error = code(forced 1) - code(forced 0), from the first bit that counts
        ERROR: begin
          if (bit_one && !bit_zero)
            sum <= sum + {3'd0, weight[index], 1'b0};
          else if (!bit_one && bit_zero)
            sum <= sum - {3'd0, weight[index], 1'b0};
          index <= index + 5'd1;
          if (index == 5'd13) begin
            step  <= BOUND;
            index <= '0;
          end
        end

        // 1.95 W(k+1) and 1.70 W(k+1)
        BOUND: begin
          if (phase == 2'd3) begin
            if (index[0]) begin
              bound_low <= result;
              step      <= LIMITS;
            end else begin
              bound_high <= result;
              index      <= 5'd1;
            end
          end
        end

        // window 2 W(k+1) [ra - 1.95, ra - 1.70] widened, and the rounded step
        LIMITS: begin
          limit_low  <= {3'd0, weight[first], 1'b0} - {2'd0, bound_high, 1'b0};
          limit_high <= {3'd0, weight[first], 1'b0} - {2'd0, bound_low, 1'b0};
          rounded    <= 18'((sum + 32'sd8192) >>> 14);
          step       <= MARGIN;
        end

        MARGIN: begin
          limit_low  <= limit_low - WIDENING;
          limit_high <= limit_high + WIDENING;
          next_radix <= $signed({2'b00, pair_stage ? ra2 : ra1}) - 20'(rounded);
          step       <= CHECK;
        end

        // The window holds the error only to first order in the radix error.
        // From 1.82 at true radices of 1.90 the first stage-1 error lies up to
        // 1.3 codes outside it, so the first four pairs of each stage face the
        // other tests alone. A radix outside 1.625 to 2 is refused at every
        // pair, because the weights and the scale would overflow.
        CHECK: begin
          release_pair <= 1'b1;
          if ((updates >= WINDOW_FROM && (sum < limit_low || sum > limit_high)) || flat_one || flat_zero
              || next_radix < RADIX_FLOOR || next_radix >= RADIX_CEILING) begin
            reject      <= 1'b1;
            ra1         <= saved1;
            ra2         <= saved2;
            calibrating <= 1'b0;
            finishing   <= 1'b1;
            end_cal     <= 1'b1;
          end else begin
            if (pair_stage)
              ra2 <= next_radix[17:0];
            else
              ra1 <= next_radix[17:0];
            updates <= updates + 10'd1;
            if (updates == UPDATES - 10'd1) begin
              calibrating <= 1'b0;
              finishing   <= 1'b1;
              end_cal     <= 1'b1;
            end
          end
          step  <= WEIGHT;
          index <= 5'd12;
        end

        default: step <= IDLE;
      endcase
    end

endmodule
