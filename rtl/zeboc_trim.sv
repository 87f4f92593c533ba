// ---------------------------------------------------------------------------------------------
// zeboc_trim.sv: on-chip LMS trim search
// ---------------------------------------------------------------------------------------------
// Architecture section 8. Pairs each "+" code of the trim mode with the "-" code that follows
// it and solves the trim script's equation
//
//   sum_k e_k w_k + (s+ - s-) / 2 = delta,   e_k = d+_k - d-_k,
//
// by LMS on w0..w9 and delta, with w10 = 1031 - sum(w0..w9) and w11 = 1. s is the width of the
// code's bin on the present weights, the script's half-bin term: without it the large groups'
// words come out biased by about 0.1 unit, as the script's plain first pass does.
//
//   err    = sum_k e_k w_k + (s+ - s-) / 2 - delta   (full precision)
//   g      = round(err / 2^m)                         (mu = 2^-m)
//   w_k   -= (e_k - e_10) g                           (k < 10)
//   delta += g
//
// Fixed point with 16 fraction bits of a unit; every register saturates, every shift rounds
// half up. During the learn w10 is a register that moves by +(e_k - e_10) g with each w_k; at
// the end it is computed again as 1031 - sum(w0..w9).
//
// Gear (design review E1), by the count of used pairs:
//
//   pairs             m
//   0 .. 8191         4
//   8192 .. 12287     5
//   12288 .. 16383    6
//   16384 .. 20479    7
//   20480 .. 22527    8
//   22528 .. 24575    9
//   24576 .. 28671    12
//   28672 .. 32767    13
//
// The slowest mode of the update (mostly w0 and w1) needs m of 4 to 7 for about 20000 pairs
// to settle from a few per cent off; m = 12 and 13 over the last 8192 pairs then average the
// fast mode that word 10 carries.
//
// A pair starts at the edge that registers its "-" code and takes 27 cycles of one main adder
// and two bin units; the next "-" code comes 32 cycles later, the next "+" code 16 cycles later
// into a register of its own.
//
//   step      main adder                         bin units (+ and -)
//   0         acc = -2 delta                     T = 0, s = full scale
//   1..12     acc += 2 e_k w_k, k = 11 .. 0      d_k = 1: T += w_k; else s = min(s, w_k - T)
//   13, 14    acc += s+, acc -= s-               (acc = 2 err)
//   15        acc = round(acc / 2^(m+1)) = g
//   16..25    w_k -= a_k g, k = 0 .. 9           w10 += a_k g (unit +); a_k = e_k - e_10
//   26        delta += g, count the pair
//
// The 32768th used pair ends the learn. A closing pass of 23 cycles rounds the words and
// applies the script's refusal rules; then TDONE rises, with TFAIL if a rule fails, and the
// clock gate closes, which freezes the words.
//
//   step      main adder
//   0         acc = 1031
//   1..10     acc -= w_k                         (acc = w10)
//   11        acc += 1/32                        word 10 = acc[25:12], checked
//   12..21    w_k += 1/32                        word k = w_k[25:12], checked
//   22        TDONE, TFAIL
//
// Refusal rules (architecture section 5): delta outside 108.8 .. 147.2 (so also below 0); a
// decision 0..10 with fewer than 100 used pairs where d+_k != d-_k; rms error over the last
// 8192 pairs above 0.8 LSB (each error taken before its update, rounded to 1/16 LSB, clipped
// at 8 LSB); a word 0..10 outside +-10 % of nominal.
//
// WL[14k+13:14k] = round(16 w_k) while TDONE = 1 and TFAIL = 0, else the nominal 16 w_k, so
// that WL copied without reading TFAIL gives an untrimmed part, never wrong words.
//
// PD clears the two flops of the reset synchroniser at once; their output is the asynchronous
// reset of every other flop and the enable of the clock gate, as in zeboc_sar. The engine's
// clock runs only while TRIM = LEARN = 1 and TDONE = 0.
`timescale 1ns/1ps
module zeboc_trim (
    input  logic         CLK,
    input  logic         PD,
    input  logic         TRIM,    // static
    input  logic         LEARN,   // static
    input  logic [11:0]  D,       // D[11 - k] = d_k
    input  logic         POL,     // 1: "+" code
    input  logic         VALID,
    output logic [167:0] WL,      // WL[14k+13:14k]: Q10.4 word of decision k
    output logic         TDONE,
    output logic         TFAIL
);
  // -------------------------------------------------------------------------------------------
  // Formats
  // -------------------------------------------------------------------------------------------
  localparam int FRAC       = 16;   // fraction bits of a unit
  localparam int W_BITS     = 26;   // w0..w9 and bin widths, unsigned, 0 .. 1024
  localparam int X_BITS     = 28;   // w10 and tail sums, signed, +-2048
  localparam int DELTA_BITS = 25;   // delta, signed, +-256
  localparam int ACC_BITS   = 30;   // accumulator, signed, +-8192
  localparam int SUM_BITS   = 31;   // adders, wide enough for any operand pair
  localparam int RES_BITS   = 21;   // sum of squared errors

  // -------------------------------------------------------------------------------------------
  // Constants
  // -------------------------------------------------------------------------------------------
  localparam logic [14:0] LAST_PAIR = 15'd32767;
  localparam logic [6:0]  FLIP_MIN  = 7'd100;

  localparam logic signed [SUM_BITS-1:0] ONE     = SUM_BITS'(1) <<< FRAC;
  localparam logic signed [SUM_BITS-1:0] HALF_Q4 = SUM_BITS'(1) <<< (FRAC - 5);
  localparam logic signed [SUM_BITS-1:0] GAIN    = SUM_BITS'(1031) <<< FRAC;

  // Delta 108.8 .. 147.2 with 16 fraction bits; 0.64 LSB^2 x 8192 pairs in (1/16 LSB)^2
  localparam logic signed [DELTA_BITS-1:0] DELTA_LO = 25'sd7130317;
  localparam logic signed [DELTA_BITS-1:0] DELTA_HI = 25'sd9646899;
  localparam logic [RES_BITS-1:0]          RES_MAX  = 21'd1342177;

  // Nominal words N = 16 w_k, and the words the script passes, N - N/10 .. N + N/10
  // (abs(word - N) <= 0.1 N); word k at bits 14k
  localparam logic [167:0] WL_NOMINAL = {14'd16,  14'd16,  14'd32,   14'd64,   14'd96,  14'd192,
                                         14'd352, 14'd640, 14'd1152, 14'd2176, 14'd4096, 14'd7680};
  localparam logic [153:0] WORD_LO    = {14'd15,  14'd29,  14'd58,   14'd87,   14'd173,
                                         14'd317, 14'd576, 14'd1037, 14'd1959, 14'd3687, 14'd6912};
  localparam logic [153:0] WORD_HI    = {14'd17,  14'd35,  14'd70,   14'd105,  14'd211,
                                         14'd387, 14'd704, 14'd1267, 14'd2393, 14'd4505, 14'd8448};

  // -------------------------------------------------------------------------------------------
  // Saturation
  // -------------------------------------------------------------------------------------------
  // A sum fits a narrower signed field when its bits above the field's sign are all copies of
  // it; otherwise the field's limit of the sum's sign is taken.
  function automatic logic [ACC_BITS-1:0] sat_acc(input logic signed [SUM_BITS-1:0] x);
    if (x[SUM_BITS-1] && !(&x[SUM_BITS-1:ACC_BITS-1])) return {1'b1, {(ACC_BITS-1){1'b0}}};
    if (!x[SUM_BITS-1] && (|x[SUM_BITS-1:ACC_BITS-1])) return {1'b0, {(ACC_BITS-1){1'b1}}};
    return x[ACC_BITS-1:0];
  endfunction

  function automatic logic [X_BITS-1:0] sat_x(input logic signed [SUM_BITS-1:0] x);
    if (x[SUM_BITS-1] && !(&x[SUM_BITS-1:X_BITS-1])) return {1'b1, {(X_BITS-1){1'b0}}};
    if (!x[SUM_BITS-1] && (|x[SUM_BITS-1:X_BITS-1])) return {1'b0, {(X_BITS-1){1'b1}}};
    return x[X_BITS-1:0];
  endfunction

  function automatic logic [DELTA_BITS-1:0] sat_delta(input logic signed [SUM_BITS-1:0] x);
    if (x[SUM_BITS-1] && !(&x[SUM_BITS-1:DELTA_BITS-1])) return {1'b1, {(DELTA_BITS-1){1'b0}}};
    if (!x[SUM_BITS-1] && (|x[SUM_BITS-1:DELTA_BITS-1])) return {1'b0, {(DELTA_BITS-1){1'b1}}};
    return x[DELTA_BITS-1:0];
  endfunction

  function automatic logic [W_BITS-1:0] sat_w(input logic signed [SUM_BITS-1:0] x);
    if (x[SUM_BITS-1]) return '0;
    if (|x[SUM_BITS-2:W_BITS]) return '1;
    return x[W_BITS-1:0];
  endfunction

  // -------------------------------------------------------------------------------------------
  // Reset synchroniser and clock gate
  // -------------------------------------------------------------------------------------------
  logic rs1_n, rst_n;
  always_ff @(posedge CLK or posedge PD) begin
    if (PD) begin
      rs1_n <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      rs1_n <= 1'b1;
      rst_n <= rs1_n;
    end
  end

  logic gclk;
  zeboc_ckgate u_ckgate (.CLK(CLK), .GATE(rst_n & TRIM & LEARN & ~TDONE), .GCLK(gclk));

  // -------------------------------------------------------------------------------------------
  // State
  // -------------------------------------------------------------------------------------------
  logic [11:0]                  plus_code;   // last "+" code, D order
  logic                         have_plus;
  logic [11:0]                  dp, dm;      // pair in work, decision k at bit k
  logic                         busy;        // pair in work
  logic                         closing;     // closing pass
  logic [4:0]                   step;
  logic [14:0]                  count;       // used pairs
  logic [W_BITS-1:0]            w [10];
  logic signed [X_BITS-1:0]     w10;
  logic signed [DELTA_BITS-1:0] delta;
  logic signed [ACC_BITS-1:0]   acc;
  logic signed [X_BITS-1:0]     tail_p, tail_m;
  logic [W_BITS-1:0]            bin_p, bin_m;
  logic [6:0]                   flips [11];
  logic [RES_BITS-1:0]          res;
  logic                         words_ok;

  // -------------------------------------------------------------------------------------------
  // Pair intake
  // -------------------------------------------------------------------------------------------
  function automatic logic [11:0] decisions(input logic [11:0] code);
    for (int k = 0; k < 12; k++) decisions[k] = code[11 - k];
  endfunction

  logic saturated_plus, saturated_minus, take_pair;
  assign saturated_plus  = (plus_code == 12'h000) || (plus_code == 12'hFFF);
  assign saturated_minus = (D == 12'h000) || (D == 12'hFFF);
  assign take_pair = VALID && !POL && have_plus && !busy && !closing
                     && !saturated_plus && !saturated_minus;

  logic [11:0] e_pos, e_neg;   // e_k = +1, -1
  assign e_pos = dp & ~dm;
  assign e_neg = dm & ~dp;

  // -------------------------------------------------------------------------------------------
  // Step decode
  // -------------------------------------------------------------------------------------------
  logic       in_bins, in_update;
  logic [3:0] k_sel;
  assign in_bins   = busy && (step >= 5'd1) && (step <= 5'd12);
  assign in_update = busy && (step >= 5'd16) && (step <= 5'd25);
  always_comb begin
    if (closing)        k_sel = (step <= 5'd10) ? 4'(step - 5'd1) : 4'(step - 5'd12);
    else if (in_update) k_sel = 4'(step - 5'd16);
    else                k_sel = 4'(5'd12 - step);
  end

  // Weight and decisions of k_sel (k_sel is above 11 only where neither is used)
  logic signed [SUM_BITS-1:0] w_sel;
  logic                       dp_sel, dm_sel;
  always_comb begin
    w_sel  = '0;
    dp_sel = 1'b0;
    dm_sel = 1'b0;
    for (int k = 0; k < 12; k++) begin
      if (k_sel == 4'(k)) begin
        if (k == 11)      w_sel = ONE;
        else if (k == 10) w_sel = SUM_BITS'(w10);
        else              w_sel = SUM_BITS'($signed({1'b0, w[k]}));
        dp_sel = dp[k];
        dm_sel = dm[k];
      end
    end
  end

  // a_k g as sign and multiple of g
  logic signed [2:0] e_sel, e_10, a_sel;
  assign e_sel = (dp_sel & ~dm_sel) ? 3'sd1 : ((dm_sel & ~dp_sel) ? -3'sd1 : 3'sd0);
  assign e_10  = e_pos[10] ? 3'sd1 : (e_neg[10] ? -3'sd1 : 3'sd0);
  assign a_sel = e_sel - e_10;

  logic signed [SUM_BITS-1:0] g, ag_mag;
  logic                       a_neg;
  assign g      = SUM_BITS'(acc);
  assign a_neg  = a_sel[2];
  assign ag_mag = (a_sel == 3'sd2 || a_sel == -3'sd2) ? (g <<< 1)
                : ((a_sel == 3'sd0) ? '0 : g);

  // -------------------------------------------------------------------------------------------
  // Gear and rounding shift
  // -------------------------------------------------------------------------------------------
  logic [3:0] stage, m;
  assign stage = count[14:11];
  always_comb begin
    case (stage)
      4'd0, 4'd1, 4'd2, 4'd3: m = 4'd4;
      4'd4, 4'd5:             m = 4'd5;
      4'd6, 4'd7:             m = 4'd6;
      4'd8, 4'd9:             m = 4'd7;
      4'd10:                  m = 4'd8;
      4'd11:                  m = 4'd9;
      4'd12, 4'd13:           m = 4'd12;
      default:                m = 4'd13;
    endcase
  end

  logic signed [SUM_BITS-1:0] acc_shifted;
  logic                       acc_round;
  assign acc_shifted = SUM_BITS'(acc) >>> (m + 4'd1);
  assign acc_round   = acc[{1'b0, m}];

  // -------------------------------------------------------------------------------------------
  // Main adder
  // -------------------------------------------------------------------------------------------
  logic signed [SUM_BITS-1:0] main_a, main_b, main_sum;
  logic                       main_sub;
  always_comb begin
    main_a   = SUM_BITS'(acc);
    main_b   = '0;
    main_sub = 1'b0;
    if (closing) begin
      if (step == 5'd0) begin
        main_a = GAIN;
      end else if (step <= 5'd10) begin
        main_b   = w_sel;
        main_sub = 1'b1;
      end else if (step == 5'd11) begin
        main_b = HALF_Q4;
      end else begin
        main_a = w_sel;
        main_b = HALF_Q4;
      end
    end else begin
      if (step == 5'd0) begin
        main_a   = '0;
        main_b   = SUM_BITS'(delta) <<< 1;
        main_sub = 1'b1;
      end else if (step <= 5'd12) begin
        main_b   = (dp_sel != dm_sel) ? (w_sel <<< 1) : '0;
        main_sub = dm_sel & ~dp_sel;
      end else if (step == 5'd13) begin
        main_b = SUM_BITS'(bin_p);
      end else if (step == 5'd14) begin
        main_b   = SUM_BITS'(bin_m);
        main_sub = 1'b1;
      end else if (step == 5'd15) begin
        main_a = acc_shifted;
        main_b = SUM_BITS'(acc_round);
      end else if (step <= 5'd25) begin
        main_a   = w_sel;
        main_b   = ag_mag;
        main_sub = ~a_neg;
      end else begin
        main_a = SUM_BITS'(delta);
        main_b = g;
      end
    end
  end
  assign main_sum = main_a + (main_b ^ {SUM_BITS{main_sub}}) + SUM_BITS'(main_sub);

  // -------------------------------------------------------------------------------------------
  // Bin units
  // -------------------------------------------------------------------------------------------
  // Where d_k = 0, w_k - T is a candidate for the bin width, clamped at 0: the script sets a
  // bin that only noise gives (U <= D) to 0. The + unit's adder also moves w10 in steps 16..25.
  logic signed [SUM_BITS-1:0] unit_p_a, unit_p_b, unit_p_sum, unit_m_sum;
  logic                       unit_p_sub, unit_m_sub;
  assign unit_p_a   = in_update ? SUM_BITS'(w10) : w_sel;
  assign unit_p_b   = in_update ? ag_mag : SUM_BITS'(tail_p);
  assign unit_p_sub = in_update ? a_neg : ~dp_sel;
  assign unit_m_sub = ~dm_sel;
  assign unit_p_sum = unit_p_a + (unit_p_b ^ {SUM_BITS{unit_p_sub}}) + SUM_BITS'(unit_p_sub);
  assign unit_m_sum = w_sel + (SUM_BITS'(tail_m) ^ {SUM_BITS{unit_m_sub}}) + SUM_BITS'(unit_m_sub);

  logic [W_BITS-1:0] cand_p, cand_m;
  assign cand_p = sat_w(unit_p_sum);
  assign cand_m = sat_w(unit_m_sum);

  // -------------------------------------------------------------------------------------------
  // Residual
  // -------------------------------------------------------------------------------------------
  // acc holds 2 err with 16 fraction bits, so acc >> 13 is err in 1/16 LSB. A negative acc's
  // magnitude is taken as its ones' complement, 2^-17 LSB short.
  logic [ACC_BITS-1:0] err_mag;
  logic [6:0]          err_q;
  logic [13:0]         err_sq;
  logic [RES_BITS:0]   res_sum;
  assign err_mag = acc[ACC_BITS-1] ? ~acc : acc;
  assign err_q   = (err_mag[ACC_BITS-1:FRAC-3] >= (ACC_BITS-FRAC+3)'(127)) ? 7'd127
                 : 7'(err_mag[FRAC+3:FRAC-3]) + 7'(err_mag[FRAC-4]);
  assign err_sq  = err_q * err_q;
  assign res_sum = {1'b0, res} + (RES_BITS + 1)'(err_sq);

  // -------------------------------------------------------------------------------------------
  // Refusal rules
  // -------------------------------------------------------------------------------------------
  // Rounded word of the closing pass (main adder result) against its window
  logic [3:0]  k_word;
  logic [13:0] word_lo, word_hi, word;
  logic        word_fail;
  assign k_word    = (step == 5'd11) ? 4'd10 : k_sel;
  assign word_lo   = (k_word <= 4'd10) ? WORD_LO[14*k_word +: 14] : '0;
  assign word_hi   = (k_word <= 4'd10) ? WORD_HI[14*k_word +: 14] : '0;
  assign word      = main_sum[FRAC+9:FRAC-4];
  assign word_fail = main_sum[SUM_BITS-1] || (|main_sum[SUM_BITS-2:FRAC+10])
                     || (word < word_lo) || (word > word_hi);

  logic flips_ok, delta_ok, res_ok;
  always_comb begin
    flips_ok = 1'b1;
    for (int k = 0; k < 11; k++) if (flips[k] != FLIP_MIN) flips_ok = 1'b0;
  end
  assign delta_ok = (delta >= DELTA_LO) && (delta <= DELTA_HI);
  assign res_ok   = (res <= RES_MAX);

  logic acc_write, w_write;
  assign acc_write = (busy && (step <= 5'd15)) || (closing && (step <= 5'd11));
  assign w_write   = in_update || (closing && (step >= 5'd12) && (step <= 5'd21));

  // -------------------------------------------------------------------------------------------
  // Registers
  // -------------------------------------------------------------------------------------------
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      plus_code <= '0;
      have_plus <= 1'b0;
      dp        <= '0;
      dm        <= '0;
      busy      <= 1'b0;
      closing   <= 1'b0;
      step      <= '0;
      count     <= '0;
      for (int k = 0; k < 10; k++) w[k] <= {WL_NOMINAL[14*k +: 14], 12'd0};
      w10       <= X_BITS'(ONE);
      delta     <= DELTA_BITS'(128) <<< FRAC;
      acc       <= '0;
      tail_p    <= '0;
      tail_m    <= '0;
      bin_p     <= '0;
      bin_m     <= '0;
      for (int k = 0; k < 11; k++) flips[k] <= '0;
      res       <= '0;
      words_ok  <= 1'b1;
      TDONE     <= 1'b0;
      TFAIL     <= 1'b0;
    end else begin
      // codes in
      if (VALID && POL) begin
        plus_code <= D;
        have_plus <= 1'b1;
      end else if (VALID) begin
        have_plus <= 1'b0;
      end

      if (take_pair) begin
        dp   <= decisions(plus_code);
        dm   <= decisions(D);
        busy <= 1'b1;
        step <= '0;
      end

      // one used pair
      if (busy) begin
        step <= step + 5'd1;
        if (step == 5'd0) begin
          tail_p <= '0;
          tail_m <= '0;
          bin_p  <= '1;
          bin_m  <= '1;
          for (int k = 0; k < 11; k++)
            if ((e_pos[k] || e_neg[k]) && flips[k] != FLIP_MIN) flips[k] <= flips[k] + 7'd1;
        end
        if (in_bins) begin
          if (dp_sel)              tail_p <= sat_x(unit_p_sum);
          else if (cand_p < bin_p) bin_p  <= cand_p;
          if (dm_sel)              tail_m <= sat_x(unit_m_sum);
          else if (cand_m < bin_m) bin_m  <= cand_m;
        end
        if (step == 5'd15 && count[14:13] == 2'b11)
          res <= res_sum[RES_BITS] ? '1 : res_sum[RES_BITS-1:0];
        if (in_update) w10 <= sat_x(unit_p_sum);
        if (step == 5'd26) begin
          delta <= sat_delta(main_sum);
          busy  <= 1'b0;
          count <= count + 15'd1;
          if (count == LAST_PAIR) begin
            closing <= 1'b1;
            step    <= '0;
          end
        end
      end

      // closing pass
      if (closing) begin
        step <= step + 5'd1;
        if (step >= 5'd11 && step <= 5'd21 && word_fail) words_ok <= 1'b0;
        if (step == 5'd22) begin
          closing <= 1'b0;
          TDONE   <= 1'b1;
          TFAIL   <= !(words_ok && flips_ok && delta_ok && res_ok);
        end
      end

      // main adder results
      if (acc_write) acc      <= sat_acc(main_sum);
      if (w_write)   w[k_sel] <= sat_w(main_sum);
    end
  end

  // -------------------------------------------------------------------------------------------
  // Words out
  // -------------------------------------------------------------------------------------------
  logic show;
  assign show = TDONE && !TFAIL;
  for (genvar k = 0; k < 10; k++) begin : g_word
    assign WL[14*k +: 14] = show ? w[k][W_BITS-1 -: 14] : WL_NOMINAL[14*k +: 14];
  end
  assign WL[140 +: 14] = show ? acc[FRAC+9 -: 14] : WL_NOMINAL[140 +: 14];
  assign WL[154 +: 14] = WL_NOMINAL[154 +: 14];
endmodule
