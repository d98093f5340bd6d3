module davric_solve (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [2:0]        pair_shift,
    input  logic signed [9:0] coefficient,
    input  logic [5:0]        kept,
    input  logic [35:0]       product,
    output logic [17:0]       multiplicand,
    output logic              rotate,
    output logic [17:0]       beta,
    output logic              done,
    output logic              fail
);

  localparam logic [17:0] BETA_HALF = 18'd131072;
  localparam logic [17:0] BRACKET_LOW = 18'd117965;
  localparam logic [17:0] BRACKET_HIGH = 18'd144179;
  localparam logic [1:0] LAST_STEP = 2'd2;
  localparam logic [3:0] LAST_TERM = 4'd13;
  localparam logic [4:0] CHECK = 5'd17;

  // three Newton steps from beta = 1/2: Horner passes for f and f', f/f', then beta
  typedef enum logic [1:0] {
    EVALUATE,
    DIVIDE,
    UPDATE
  } phase_t;

  // f in units of 2^-18 and f' in units of 2^-17, per pair
  phase_t             phase;
  logic [1:0]         step;
  logic [3:0]         term;
  logic [1:0]         pass;
  logic [4:0]         bit_index;
  logic signed [24:0] value, slope;
  logic [23:0]        low_product;
  logic [23:0]        remainder;
  logic [16:0]        quotient;
  logic               saturated;

  // passes of a term: f' first, then f, which the last step takes in a low and a high part
  logic precise, slope_pass, low_pass, last_pass;

  assign precise = step == LAST_STEP;
  assign slope_pass = pass == 2'd0;
  assign low_pass = precise && (pass == 2'd1);
  assign last_pass = pass == (precise ? 2'd2 : 2'd1);

  // multiplier operand, truncated to 18 bits
  logic signed [24:0] operand;
  logic [24:0]        operand_abs;
  logic               negative;

  assign operand = (phase == EVALUATE && slope_pass) ? slope : value;
  assign negative = operand[24];
  assign operand_abs = negative ? 25'(-operand) : 25'(operand);
  assign multiplicand = low_pass ? {12'd0, operand_abs[5:0]} : operand_abs[23:6];

  // product back in units of 2^-18, rounded once
  logic [42:0] product_sum;
  logic [24:0] scaled;
  logic        unused_bits;

  assign product_sum = {1'b0, product, 6'd0} + {19'd0, (precise && last_pass) ? low_product : 24'd0}
                       + 43'd131072;
  assign scaled = product_sum[42:18];
  assign unused_bits = ^{product_sum[17:0], operand_abs[24]};

  // S(k) per pair; S(1) is four for each kept quad pair
  logic signed [9:0]  term_sum;
  logic signed [24:0] term_coefficient;

  assign term_sum = (term == LAST_TERM) ? 10'(signed'({2'b0, kept, 2'b00})) : coefficient;
  assign term_coefficient = 25'(term_sum) <<< (5'd18 - {2'b0, pair_shift});

  assign rotate = enable && (phase == EVALUATE) && last_pass && (term != LAST_TERM);

  // one adder: f' and f updates, then the division's trial subtraction of |f'|
  logic [24:0]        trial;
  logic signed [24:0] half_value;
  logic signed [25:0] base, addend, sum;
  logic               subtract, take;

  assign half_value = value >>> 1;

  assign trial = (bit_index == CHECK) ? {operand_abs[23:0], 1'b0} : {remainder, 1'b0};
  assign base = (phase == DIVIDE) ? 26'(signed'({1'b0, trial}))
                                  : 26'(slope_pass ? half_value : term_coefficient);
  assign addend = (phase == DIVIDE) ? 26'(slope) : 26'(signed'({1'b0, scaled}));
  assign subtract = (phase == DIVIDE) ? !slope[24] : negative;
  assign sum = base + (subtract ? ~addend : addend) + 26'(subtract);
  assign take = !sum[25];

  // Newton update, kept inside the bracket so that every operand stays in range;
  // the quotient's last bit rounds through the carry
  logic               lower;
  logic signed [19:0] target;
  logic               below, above;

  assign lower = value[24] == slope[24];
  assign target = 20'(signed'({2'b0, beta})) + (lower ? ~20'(quotient[16:1]) : 20'(quotient[16:1]))
                  + 20'(lower ^ quotient[0]);
  assign below = target < 20'(signed'({2'b0, BRACKET_LOW}));
  assign above = target > 20'(signed'({2'b0, BRACKET_HIGH}));

  assign done = enable && (phase == UPDATE) && (step == LAST_STEP);
  assign fail = below || above || !slope[24];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= EVALUATE;
      step <= 2'd0;
      term <= 4'd0;
      pass <= 2'd0;
      bit_index <= CHECK;
      beta <= BETA_HALF;
      value <= 25'sd0;
      slope <= 25'sd0;
      low_product <= 24'd0;
      remainder <= 24'd0;
      quotient <= 17'd0;
      saturated <= 1'b0;
    end else if (enable) begin
      case (phase)
        EVALUATE: begin
          if (slope_pass) slope <= sum[24:0];
          else if (low_pass) low_product <= product[23:0];
          else value <= sum[24:0];

          pass <= pass + 2'd1;
          if (last_pass) begin
            pass <= 2'd0;
            term <= term + 4'd1;
            if (term == LAST_TERM) begin
              term <= 4'd0;
              phase <= DIVIDE;
            end
          end
        end

        // a quotient of a quarter or more saturates
        DIVIDE: begin
          if (bit_index == CHECK) begin
            remainder <= trial[23:0];
            saturated <= take;
            quotient <= {17{take}};
          end else begin
            remainder <= take ? sum[23:0] : trial[23:0];
            if (!saturated) quotient <= {quotient[15:0], take};
          end
          bit_index <= bit_index - 5'd1;
          if (bit_index == 5'd0) phase <= UPDATE;
        end

        default: begin
          beta <= below ? BRACKET_LOW : (above ? BRACKET_HIGH : target[17:0]);
          if (step == LAST_STEP && fail) beta <= BETA_HALF;
          step <= step + 2'd1;
          value <= 25'sd0;
          slope <= 25'sd0;
          bit_index <= CHECK;
          phase <= EVALUATE;
        end
      endcase
    end
  end

endmodule
