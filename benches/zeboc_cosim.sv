`timescale 1ns/1ps
// zeboc_cosim: the logic as ngspice's d_cosim (Icarus) sees it in the whole-ADC benches.
// It is zeboc_sar with its static inputs tied here: the trim words W (a parameter, set with
// iverilog -P by each bench) and TRIM. Ports are scalars and one-vector buses, in the order the
// decks' a-device lists them (d_cosim maps a vector MSB first).
// At each VALID it prints one line that the benches parse:
//   ZEBOC_CODE t_sample_ns=<TRK fall of that conversion> t_valid_ns=<VALID rise> dout=<DOUT>
//              d=<D, hex> pol=<POL>
module zeboc_cosim #(
    // Nominal Q10.4 words, 16*w, decision 0 (480) in W[13:0].
    parameter logic [167:0] W = {14'd16, 14'd16, 14'd32, 14'd64, 14'd96, 14'd192,
                                 14'd352, 14'd640, 14'd1152, 14'd2176, 14'd4096, 14'd7680},
    parameter bit TRIM_MODE = 1'b0
) (
    input  logic        CLK,
    input  logic        PD,
    input  logic        CMPP,
    input  logic        CMPN,
    output logic        TRK,
    output logic        CMPCK,
    output logic [11:0] X,
    output logic        XA,
    output logic        XB,
    output logic        VALID,
    output logic        POL,
    output logic [9:0]  DOUT,
    output logic [11:0] D
);
  zeboc_sar u_sar (
      .CLK(CLK), .PD(PD), .TRIM(TRIM_MODE), .W(W), .CMPP(CMPP), .CMPN(CMPN),
      .TRK(TRK), .CMPCK(CMPCK), .X(X), .XA(XA), .XB(XB),
      .DOUT(DOUT), .D(D), .VALID(VALID), .POL(POL)
  );

  realtime t_sample = -1.0;
  always @(negedge TRK) t_sample = $realtime;
  always @(posedge VALID) begin
    #0.1;
    $display("ZEBOC_CODE t_sample_ns=%0.3f t_valid_ns=%0.3f dout=%0d d=%03h pol=%0d",
             t_sample, $realtime - 0.1, DOUT, D, POL);
  end
endmodule
