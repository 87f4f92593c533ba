// ---------------------------------------------------------------------------------------------
// zeboc_model_tb.sv: the model's top, logic, trim engine and core
// ---------------------------------------------------------------------------------------------
// The ZEBOC model: the product logic zeboc_sar (rtl/, unchanged) driving the real-number core
// zeboc_core_rnm, and the trim engine zeboc_trim (rtl/, unchanged) reading D, POL and VALID
// from the logic as on chip (architecture, section 8); a 16 MHz clock, PD high until 100.3 ns,
// then an input chosen by plusargs, one held sample at a time. It writes one line for each
// VALID to +out=FILE.
//
// Simulated: PD release (about 0.2 us) plus one conversion (1 us, 16 cycles) a held sample in
// normal mode, two (2 us, 32 cycles, codes "+" then "-") in trim mode; benches/zeboc_model.py
// runs 8 DC levels (10 us), the trim ramp of 4000 samples (8 ms), the sine of 4096 samples
// (4.1 ms), the code-density ramp of about 70 000 samples (70 ms) and the learn (trim mode with
// LEARN = 1, a triangle of 32 786 samples when none saturates, 66 ms).
// CPU (one thread, `python3 benches/zeboc_model.py selftest`, the machine shared): Verilator
// 5.046 builds it in about 20 s once, then runs about 40 us a conversion: 0.2 s the sine, 0.4 s
// the trim ramp, 3 s the density ramp, 2.9 s the learn (the engine included). Icarus 13
// (`--sim icarus`) runs 1.6 ms a conversion: 6.3 s the sine, 13.7 s the trim ramp, 106 to 118 s
// the density ramp. Both give the same codes (the learn not run under Icarus).
// The Verilator build has --x-initial-edge: PD is set high at time 0 from X, an edge, so that
// the logic's asynchronous reset acts in a 2-state simulator as in Icarus.
//
// Plusargs, all required (none has a default; a missing one is $fatal):
//   +rnm_params=FILE   the core's parameters (model/zeboc_core_rnm.sv)
//   +W=HEX             the 168-bit trim words, W[14k+13:14k] the Q10.4 word of decision k
//   +trim=0|1          TRIM: 0 normal, 1 offset double conversion
//   +learn=0|1         LEARN of the trim engine; 1 needs +trim=1 and +after
//   +vrefp=V +vrefn=V  reference pins; +cm=V input common mode
//   +src=levels +levels=FILE     one differential level a line (V), one held sample each
//   +src=ramp +v0=V +v1=V +n=N   held sample i at v0 + (v1 - v0) * i / (N - 1)
//   +src=sine +amp=V +fin=HZ +n=N  amp * sin(2 pi fin t), t the sample instant (s), N samples
//   +src=triangle +amp=V +fin=HZ +n=N  a triangle of peak amp and frequency fin, -amp at t = 0
//   +out=FILE          one line a VALID: t_sample_ns vin_V DOUT D(hex, decision 0 the MSB) POL
//   +after=N           learn only: held samples converted after TDONE rose
// In learn mode N is the most held samples the run may take: it ends +after held samples after
// TDONE, at a "-" code, and it is $fatal if that has not come within N. Two more lines go to
// +out: `tdone T_NS CODES TFAIL WL(hex)` when TDONE rises (CODES the codes written before it),
// and `frozen 0|1` at the end (1: WL, TDONE and TFAIL unchanged at every VALID after TDONE).
// For inspection (optional): +vcd=FILE +vcd_len=NS dumps the top and the core's reals for the
// first NS nanoseconds (Icarus; a Verilator build needs --trace for it); +trace=FILE writes the
// engine's used-pair count, delta, w0..w9 and w10 (16 fraction bits, as held) every 64 used
// pairs, in a build with +define+ZEBOC_MODEL_TRACE only.
// The input is a function of the held sample's index (levels, ramp) or of time (sine,
// triangle). It is set at every falling CLK edge while TRK is high; TRK falls a delta after the
// falling edge that ends the track phase (through a flop of the logic), so the core samples the
// value of that instant. The harness checks that the core held exactly VINP - VINN of that
// instant.
`timescale 1ns/1ps
module zeboc_model_tb;
  localparam real T_CLK = 62.5;   // ns, 16 MHz
  localparam real T_PD  = 100.3;  // ns, PD falls (between two clock edges)

  logic         CLK = 1'b0;
  logic         PD;             // set high at time 0 by setup: an edge from X (see the header)
  logic         TRIM;
  logic         LEARN;
  logic [167:0] W;
  real          VINP, VINN, VREFP, VREFN;
  logic         TRK, CMPCK, XA, XB, CMPP, CMPN, VALID, POL;
  logic [11:0]  X, D;
  logic [9:0]   DOUT;
  wire  [167:0] WL;
  wire          TDONE, TFAIL;

  zeboc_sar u_sar (
      .CLK(CLK), .PD(PD), .TRIM(TRIM), .W(W), .CMPP(CMPP), .CMPN(CMPN),
      .TRK(TRK), .CMPCK(CMPCK), .X(X), .XA(XA), .XB(XB),
      .DOUT(DOUT), .D(D), .VALID(VALID), .POL(POL));

  zeboc_core_rnm u_core (
      .VINP(VINP), .VINN(VINN), .VREFP(VREFP), .VREFN(VREFN),
      .TRK(TRK), .CMPCK(CMPCK), .X(X), .XA(XA), .XB(XB), .CMPP(CMPP), .CMPN(CMPN));

  zeboc_trim u_trim (
      .CLK(CLK), .PD(PD), .TRIM(TRIM), .LEARN(LEARN), .D(D), .POL(POL), .VALID(VALID),
      .WL(WL), .TDONE(TDONE), .TFAIL(TFAIL));

  always #(T_CLK / 2) CLK = ~CLK;

  // ---- plusargs ----
  string  src, out_path, lv_path;
  integer trim_i, learn_i, after, n_smp, fd_out;
  real    cm, v0, v1, amp, fin;
  real    levels[$];

  task automatic need_real(input string name, output real v);
    if (!$value$plusargs({name, "=%f"}, v))
      $fatal(1, "zeboc_model_tb: plusarg +%0s=V missing", name);
  endtask

  initial begin : setup
    integer fd, r;
    real    v;
    PD   = 1'b1;
    VINP = 0.0;
    VINN = 0.0;
    if (!$value$plusargs("W=%h", W)) $fatal(1, "zeboc_model_tb: +W=HEX missing");
    if (^W === 1'bx) $fatal(1, "zeboc_model_tb: +W unreadable");
    if (!$value$plusargs("trim=%d", trim_i) || !(trim_i == 0 || trim_i == 1))
      $fatal(1, "zeboc_model_tb: +trim=0|1 missing");
    TRIM = trim_i[0];
    if (!$value$plusargs("learn=%d", learn_i) || !(learn_i == 0 || learn_i == 1))
      $fatal(1, "zeboc_model_tb: +learn=0|1 missing");
    if (learn_i == 1 && trim_i != 1)
      $fatal(1, "zeboc_model_tb: +learn=1 without +trim=1: the engine would learn nothing");
    if (learn_i == 1 && (!$value$plusargs("after=%d", after) || after < 1))
      $fatal(1, "zeboc_model_tb: +learn=1 needs +after=N, N >= 1");
    LEARN = learn_i[0];
    need_real("vrefp", VREFP);
    need_real("vrefn", VREFN);
    need_real("cm", cm);
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "zeboc_model_tb: +out=FILE missing");
    if (!$value$plusargs("src=%s", src)) $fatal(1, "zeboc_model_tb: +src missing");
    if (src == "levels") begin
      if (!$value$plusargs("levels=%s", lv_path))
        $fatal(1, "zeboc_model_tb: +levels=FILE missing");
      fd = $fopen(lv_path, "r");
      if (fd == 0) $fatal(1, "zeboc_model_tb: cannot open %0s", lv_path);
      while ($fscanf(fd, "%f", v) == 1) levels.push_back(v);
      if (!$feof(fd)) $fatal(1, "zeboc_model_tb: %0s: unreadable level", lv_path);
      $fclose(fd);
      n_smp = levels.size();
    end else if (src == "ramp") begin
      need_real("v0", v0);
      need_real("v1", v1);
      if (!$value$plusargs("n=%d", n_smp)) $fatal(1, "zeboc_model_tb: +n missing");
    end else if (src == "sine" || src == "triangle") begin
      need_real("amp", amp);
      need_real("fin", fin);
      if (!$value$plusargs("n=%d", n_smp)) $fatal(1, "zeboc_model_tb: +n missing");
    end else begin
      $fatal(1, "zeboc_model_tb: +src=%0s: levels, ramp, sine or triangle", src);
    end
    if (n_smp < 2) $fatal(1, "zeboc_model_tb: fewer than two samples");
    fd_out = $fopen(out_path, "w");
    if (fd_out == 0) $fatal(1, "zeboc_model_tb: cannot write %0s", out_path);
    $fdisplay(fd_out, "# generated by model/zeboc_model_tb.sv: t_sample_ns vin_V DOUT D POL");
    #(T_PD) PD = 1'b0;
  end

  // ---- input source ----
  integer i_smp = 0;     // held samples taken so far: the next sample's index
  function automatic real v_src(input integer i, input real t_ns);
    integer j;
    real    phase;
    j = (i < n_smp) ? i : n_smp - 1;  // past the last sample: hold it (never converted)
    if (src == "levels") return levels[j];
    if (src == "ramp")   return v0 + (v1 - v0) * j / (n_smp - 1);
    if (src == "sine")   return amp * $sin(2.0 * 3.14159265358979323846 * fin * t_ns * 1.0e-9);
    phase = fin * t_ns * 1.0e-9;
    phase = phase - $floor(phase);
    return amp * (1.0 - 4.0 * ((phase > 0.5) ? phase - 0.5 : 0.5 - phase));
  endfunction

  always @(negedge CLK) begin
    real v;
    if (TRK === 1'b1) begin
      v = v_src(i_smp, $realtime);
      VINP = cm + v / 2.0;
      VINN = cm - v / 2.0;
    end
  end

  // ---- sample instants ----
  realtime t_smp = -1.0;
  real     vin_smp;
  logic    trk_q = 1'b0;
  always @(TRK) begin
    if (TRK === 1'b0 && trk_q === 1'b1) begin
      t_smp   = $realtime;
      vin_smp = VINP - VINN;
      i_smp   = i_smp + 1;
      #0.001;
      if (u_core.v_in != vin_smp)
        $fatal(1, "zeboc_model_tb: the core held %g V, the input was %g V at %0t",
               u_core.v_in, vin_smp, t_smp);
    end
    trk_q = TRK;
  end

  // ---- engine state for inspection ----
  // The trace reads the engine's registers by name, so it is compiled only with the define
  // ZEBOC_MODEL_TRACE: a renamed register of zeboc_trim then cannot break the benches' build.
  integer fd_trace = 0;
  initial begin : trace_open
    string path;
    if ($value$plusargs("trace=%s", path)) begin
`ifdef ZEBOC_MODEL_TRACE
      fd_trace = $fopen(path, "w");
      if (fd_trace == 0) $fatal(1, "zeboc_model_tb: cannot write %0s", path);
      $fdisplay(fd_trace, "# generated by model/zeboc_model_tb.sv: zeboc_trim's state");
      $fdisplay(fd_trace, "# used pairs, delta, w0..w9, w10, 16 fraction bits");
`else
      $fatal(1, "zeboc_model_tb: +trace needs a build with +define+ZEBOC_MODEL_TRACE");
`endif
    end
  end
`ifdef ZEBOC_MODEL_TRACE
  logic [14:0] count_q = '0;
  always @(posedge CLK) begin
    if (fd_trace != 0 && u_trim.count != count_q) begin
      count_q = u_trim.count;
      if (count_q[5:0] == 6'd0) begin
        $fwrite(fd_trace, "%0d %0d", (count_q == 15'd0) ? 32768 : 32'(count_q), u_trim.delta);
        for (int k = 0; k < 10; k++) $fwrite(fd_trace, " %0d", u_trim.w[k]);
        $fwrite(fd_trace, " %0d\n", u_trim.w10);
      end
    end
  end
`endif

  // ---- codes ----
  integer       n_codes    = 0;
  integer       done_codes = -1;  // learn: codes written when TDONE rose
  logic [167:0] wl_done;
  logic         tfail_done;
  bit           frozen     = 1'b1;
  always @(posedge VALID) begin
    #0.1;
    if (^{DOUT, D, POL} === 1'bx) $fatal(1, "zeboc_model_tb: unknown code at %0t", $time);
    $fdisplay(fd_out, "%0.3f %.17e %0d %03h %0d", t_smp, vin_smp, DOUT, D, POL);
    n_codes = n_codes + 1;
    if (learn_i == 1) begin
      if (done_codes >= 0 && (WL !== wl_done || TDONE !== 1'b1 || TFAIL !== tfail_done))
        frozen = 1'b0;
      if (done_codes >= 0 && POL == 1'b0 && n_codes - done_codes >= 2 * after) begin
        $fdisplay(fd_out, "frozen %0d", frozen);
        $fclose(fd_out);
        if (fd_trace != 0) $fclose(fd_trace);
        $finish;
      end
      if (n_codes == n_smp * 2)
        $fatal(1, "zeboc_model_tb: learn: %0d held samples, TDONE %0s, %0d codes after it",
               n_smp, (done_codes >= 0) ? "rose" : "never rose",
               (done_codes >= 0) ? n_codes - done_codes : 0);
    end else if (n_codes == n_smp * (1 + trim_i)) begin
      $fclose(fd_out);
      $finish;
    end
  end

  // ---- learn: the words at TDONE ----
  always @(posedge TDONE) begin
    #0.1;
    done_codes = n_codes;
    wl_done    = WL;
    tfail_done = TFAIL;
    $fdisplay(fd_out, "tdone %0.3f %0d %0d %042h", $realtime, done_codes, TFAIL, WL);
  end

  // ---- waveform for inspection ----
  initial begin : dump
    string vcd;
    real   len;
    if ($value$plusargs("vcd=%s", vcd)) begin
      need_real("vcd_len", len);
      $dumpfile(vcd);
      $dumpvars(1, zeboc_model_tb);
      $dumpvars(1, u_core);
      #(len) $dumpoff;
    end
  end

  // ---- watchdog: the last code is due within two conversions of the last sample ----
  initial begin
    #1;
    #(T_PD + (n_smp + 3) * (16 + 16 * trim_i) * T_CLK);
    $fatal(1, "zeboc_model_tb: %0d codes of %0d by %0t", n_codes, n_smp * (1 + trim_i), $time);
  end
endmodule
