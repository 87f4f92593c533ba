// ---------------------------------------------------------------------------------------------
// zeboc_trim_tb.sv: engine bench harness for zeboc_trim
// ---------------------------------------------------------------------------------------------
// Drives zeboc_trim as zeboc_sar's trim mode does (architecture section 3): 32 cycles of a
// 16 MHz clock a held sample, the "+" code with VALID and POL = 1 in cycle 17, the "-" code of
// the same sample with VALID and POL = 0 in cycle 1 of the next, D and POL changing 1 ns after
// the rising edge and held between VALIDs. The codes come from a stimulus file, one held sample
// a line, "+" code then "-" code, each as D in hexadecimal (D[11] = decision 0); the file is
// replayed from its start when it runs out. tb/run_trim_tb.py writes the files, runs the
// bench and judges its lines.
//
// Plusargs:
//   +stim=FILE      stimulus, required
//   +mode=learn     learn to TDONE (default); +mode=reset: the reset test below
//   +samples=N      required; learn mode: held samples fed at most before TDONE; reset mode:
//                   held samples of steps 3 and 4 below
//   +after=N        held samples fed after TDONE, to check that the words freeze (64)
//   +pd_at=N        learn mode: PD for 4 cycles after N held samples, then the file again from
//                   its start, so that the words must equal those of a learn without the PD
//
// Learn mode prints, as "trim_tb: name = value": tdone, tfail, done_sample (held samples fed
// when TDONE rose), done_latency (rising edges from the one that registered the 32768th used
// pair's "-" code to TDONE), overruns ("-" codes that came while a pair was still in work),
// frozen (WL, TDONE and TFAIL unchanged through +after samples), rules (the engine's words,
// flips, delta and residual rules, 1 = passed), delta_raw and res_raw (its delta with 16
// fraction bits and its sum of squared errors in (1/16 LSB)^2), words (twelve decimal words of
// WL, decision 0 first).
//
// Reset mode (a 4-state simulator: Icarus) counts output bits and registers that hold an
// unknown (X or Z) value:
//   1. PD high from time 0 with TRIM = LEARN = 0: WL, TDONE, TFAIL and every register of the
//      engine after two clock edges;
//   2. PD released, TRIM = LEARN = 0, 64 cycles: the same, and WL nominal, TDONE = TFAIL = 0;
//   3. LEARN = 1, TRIM = 0, +samples samples fed: nothing learnt (the used-pair count stays 0);
//   4. PD, TRIM = LEARN = 1, +samples samples fed: no unknown bit at any rising edge; then
//      prints the engine's state for the runner to compare with its reference;
//   5. PD in the middle of the learn: every register back to its reset value.
// and prints unknown_bits, reset_errors, learn_without_trim, and the state after step 4.
`timescale 1ns/1ps
module zeboc_trim_tb;
  localparam realtime T = 62.5;

  // -------------------------------------------------------------------------------------------
  // Engine
  // -------------------------------------------------------------------------------------------
  logic         CLK = 1'b0;
  logic         PD;
  logic         TRIM = 1'b0, LEARN = 1'b0, POL = 1'b0, VALID = 1'b0;
  logic [11:0]  D = '0;
  wire  [167:0] WL;
  wire          TDONE, TFAIL;

  zeboc_trim dut (.CLK(CLK), .PD(PD), .TRIM(TRIM), .LEARN(LEARN), .D(D), .POL(POL),
                  .VALID(VALID), .WL(WL), .TDONE(TDONE), .TFAIL(TFAIL));

  always #(T / 2) CLK = ~CLK;

  localparam logic [167:0] WL_NOMINAL = {14'd16,  14'd16,  14'd32,   14'd64,   14'd96,  14'd192,
                                         14'd352, 14'd640, 14'd1152, 14'd2176, 14'd4096, 14'd7680};

  // -------------------------------------------------------------------------------------------
  // Stimulus
  // -------------------------------------------------------------------------------------------
  logic [11:0] plus_codes[$], minus_codes[$];

  task automatic read_stimulus(input string path);
    int fd, n;
    logic [11:0] p, m;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "zeboc_trim_tb: cannot open %0s", path);
    while ($fscanf(fd, "%h %h", p, m) == 2) begin
      plus_codes.push_back(p);
      minus_codes.push_back(m);
    end
    if (!$feof(fd)) $fatal(1, "zeboc_trim_tb: %0s: unreadable line after %0d samples", path,
                           plus_codes.size());
    $fclose(fd);
    n = plus_codes.size();
    if (n == 0) $fatal(1, "zeboc_trim_tb: %0s holds no sample", path);
  endtask

  // -------------------------------------------------------------------------------------------
  // Trim-mode timing
  // -------------------------------------------------------------------------------------------
  // One held sample: its "-" code of the sample before in cycle 1, its own "+" code in cycle 17.
  // Starts at the rising edge that starts cycle 0, returns at the one that starts cycle 31.
  int          overruns = 0;
  logic [11:0] minus_held;
  logic        minus_pending = 1'b0;

  task automatic feed_sample(input int index);
    @(posedge CLK);
    if (minus_pending) begin
      @(posedge CLK);
      #1;
      D     = minus_held;
      POL   = 1'b0;
      VALID = 1'b1;
      @(posedge CLK);
      #1 VALID = 1'b0;
    end else begin
      repeat (2) @(posedge CLK);
    end
    repeat (15) @(posedge CLK);
    #1;
    D     = plus_codes[index];
    POL   = 1'b1;
    VALID = 1'b1;
    @(posedge CLK);
    #1 VALID = 1'b0;
    repeat (13) @(posedge CLK);
    minus_held    = minus_codes[index];
    minus_pending = 1'b1;
  endtask

  // Rising edges, used pairs and overruns, counted as the engine sees them: a pair is used when
  // neither code is all 0 or all 1; an overrun is a "-" code that comes while a pair is in work
  int unsigned edges = 0, used = 0, edge_last_used = 0;
  logic        tb_have_plus = 1'b0;
  logic [11:0] tb_plus;
  always @(posedge CLK) begin
    edges++;
    if (PD) begin
      used           = 0;
      edge_last_used = 0;
      tb_have_plus   = 1'b0;
    end else if (VALID && POL) begin
      tb_plus      = D;
      tb_have_plus = 1'b1;
    end else if (VALID) begin
      if (dut.busy) overruns++;
      if (tb_have_plus && tb_plus != 12'h000 && tb_plus != 12'hFFF && D != 12'h000
          && D != 12'hFFF) begin
        used++;
        if (used == 32768) edge_last_used = edges;
      end
      tb_have_plus = 1'b0;
    end
  end

  // Edge at which TDONE rose
  int unsigned edge_done = 0;
  always @(posedge TDONE) edge_done = edges;

  task automatic power_down(input int cycles);
    @(posedge CLK);
    #5 PD = 1'b1;
    VALID = 1'b0;
    POL   = 1'b0;
    D     = '0;
    minus_pending = 1'b0;
    repeat (cycles) @(posedge CLK);
    #7 PD = 1'b0;
  endtask

  // -------------------------------------------------------------------------------------------
  // Reset checks
  // -------------------------------------------------------------------------------------------
  int unknown_bits = 0, reset_errors = 0;

  function automatic int unknowns_out();
    int n = 0;
    if ($isunknown(WL)) for (int i = 0; i < 168; i++) if ($isunknown(WL[i])) n++;
    if ($isunknown(TDONE)) n++;
    if ($isunknown(TFAIL)) n++;
    return n;
  endfunction

  function automatic int unknowns_state();
    int n = 0;
    for (int k = 0; k < 10; k++) if ($isunknown(dut.w[k])) n++;
    for (int k = 0; k < 11; k++) if ($isunknown(dut.flips[k])) n++;
    if ($isunknown({dut.w10, dut.delta, dut.acc, dut.tail_p, dut.tail_m, dut.bin_p, dut.bin_m}))
      n++;
    if ($isunknown({dut.res, dut.count, dut.step, dut.busy, dut.closing, dut.words_ok}))
      n++;
    if ($isunknown({dut.plus_code, dut.have_plus, dut.dp, dut.dm, dut.rst_n, dut.rs1_n}))
      n++;
    return n;
  endfunction

  function automatic int reset_state_errors();
    int n = 0;
    for (int k = 0; k < 10; k++)
      if (dut.w[k] !== {WL_NOMINAL[14*k +: 14], 12'd0}) n++;
    for (int k = 0; k < 11; k++) if (dut.flips[k] !== '0) n++;
    if (dut.w10 !== 28'sd65536) n++;
    if (dut.delta !== 25'sd8388608) n++;
    if (dut.count !== '0 || dut.res !== '0 || dut.busy !== 1'b0 || dut.closing !== 1'b0) n++;
    if (dut.have_plus !== 1'b0 || dut.words_ok !== 1'b1) n++;
    if (TDONE !== 1'b0 || TFAIL !== 1'b0 || WL !== WL_NOMINAL) n++;
    return n;
  endfunction

  // -------------------------------------------------------------------------------------------
  // Learn mode
  // -------------------------------------------------------------------------------------------
  task automatic learn(input int samples, input int after, input int pd_at);
    int           index = 0, fed = 0, done_sample = -1;
    logic [167:0] wl_done;
    logic         tfail_done;
    bit           frozen = 1'b1;

    TRIM  = 1'b1;
    LEARN = 1'b1;
    power_down(4);
    while (fed < samples && done_sample < 0) begin
      if (pd_at > 0 && fed == pd_at) begin
        power_down(4);
        index = 0;
        pd_at = 0;
      end
      feed_sample(index);
      fed++;
      index = (index + 1) % plus_codes.size();
      if (TDONE === 1'b1) done_sample = fed;
    end
    if (done_sample >= 0) begin
      wl_done    = WL;
      tfail_done = TFAIL;
      for (int i = 0; i < after; i++) begin
        feed_sample(index);
        index = (index + 1) % plus_codes.size();
        if (WL !== wl_done || TDONE !== 1'b1 || TFAIL !== tfail_done) frozen = 1'b0;
      end
    end
    $display("trim_tb: tdone = %0d", TDONE === 1'b1);
    $display("trim_tb: tfail = %0d", TFAIL === 1'b1);
    $display("trim_tb: done_sample = %0d", done_sample);
    $display("trim_tb: done_latency = %0d", (edge_done > 0 && edge_last_used > 0)
                                            ? int'(edge_done) - int'(edge_last_used) : -1);
    $display("trim_tb: overruns = %0d", overruns);
    $display("trim_tb: frozen = %0d", frozen && done_sample >= 0);
    $display("trim_tb: rules = %0d %0d %0d %0d", dut.words_ok, dut.flips_ok, dut.delta_ok,
             dut.res_ok);
    $display("trim_tb: delta_raw = %0d", dut.delta);
    $display("trim_tb: res_raw = %0d", dut.res);
    $write("trim_tb: words =");
    for (int k = 0; k < 12; k++) $write(" %0d", WL[14*k +: 14]);
    $write("\n");
  endtask

  // -------------------------------------------------------------------------------------------
  // Reset mode
  // -------------------------------------------------------------------------------------------
  task automatic reset_test(input int samples);
    int index = 0;
    int learnt;

    // 1. PD from time 0
    repeat (2) @(posedge CLK);
    #1 unknown_bits += unknowns_out() + unknowns_state();

    // 2. released, not learning
    #6 PD = 1'b0;
    repeat (64) begin
      @(posedge CLK);
      #1 unknown_bits += unknowns_out() + unknowns_state();
    end
    reset_errors += reset_state_errors();

    // 3. LEARN without TRIM
    LEARN = 1'b1;
    for (int i = 0; i < samples; i++) begin
      feed_sample(index);
      index = (index + 1) % plus_codes.size();
    end
    learnt = int'(dut.count) + int'(dut.busy);
    reset_errors += reset_state_errors();

    // 4. learning
    TRIM = 1'b1;
    power_down(4);
    index = 0;
    fork
      begin : watch
        forever begin
          @(posedge CLK);
          #1 unknown_bits += unknowns_out() + unknowns_state();
        end
      end
      begin
        for (int i = 0; i < samples; i++) begin
          feed_sample(index);
          index = (index + 1) % plus_codes.size();
        end
      end
    join_any
    disable fork;
    VALID = 1'b0;
    repeat (40) @(posedge CLK);
    #1;
    $display("trim_tb: state_count = %0d", dut.count);
    $write("trim_tb: state_w =");
    for (int k = 0; k < 10; k++) $write(" %0d", dut.w[k]);
    $write("\n");
    $display("trim_tb: state_w10 = %0d", dut.w10);
    $display("trim_tb: state_delta = %0d", dut.delta);
    $write("trim_tb: state_flips =");
    for (int k = 0; k < 11; k++) $write(" %0d", dut.flips[k]);
    $write("\n");

    // 5. PD in the middle of the learn
    for (int i = 0; i < 8; i++) begin
      feed_sample(index);
      index = (index + 1) % plus_codes.size();
    end
    repeat (5) @(posedge CLK);
    #3 PD = 1'b1;
    #1 unknown_bits += unknowns_out() + unknowns_state();
    reset_errors += reset_state_errors();
    repeat (3) @(posedge CLK);
    #1 unknown_bits += unknowns_out() + unknowns_state();
    reset_errors += reset_state_errors();

    $display("trim_tb: unknown_bits = %0d", unknown_bits);
    $display("trim_tb: reset_errors = %0d", reset_errors);
    $display("trim_tb: learn_without_trim = %0d", learnt);
  endtask

  // -------------------------------------------------------------------------------------------
  // Main
  // -------------------------------------------------------------------------------------------
  initial begin
    string path, mode;
    int samples, after, pd_at;
    PD = 1'b1;
    if (!$value$plusargs("stim=%s", path)) $fatal(1, "zeboc_trim_tb: +stim=FILE missing");
    if (!$value$plusargs("mode=%s", mode)) mode = "learn";
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "zeboc_trim_tb: +samples=N missing");
    if (!$value$plusargs("after=%d", after)) after = 64;
    if (!$value$plusargs("pd_at=%d", pd_at)) pd_at = 0;
    read_stimulus(path);
    if (mode == "learn") learn(samples, after, pd_at);
    else if (mode == "reset") reset_test(samples);
    else $fatal(1, "zeboc_trim_tb: +mode=%0s: learn or reset", mode);
    $finish;
  end
endmodule
