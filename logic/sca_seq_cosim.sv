// ---------------------------------------------------------------------------
// sca_seq_cosim.sv    sequencer wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------

// Ports are packed into vectors because vlnggen maps them to d_cosim by
// their order in the Verilated header. The outputs are split in two because
// the d_cosim shim tests output bits with a 32-bit shift, which corrupts
// bits 31 and above of any wider port.
//
// d_cosim takes each vector from its most significant bit, and the outputs
// in the order dout_sel, dout_ctl.
//
//   bit    din     dout_sel   dout_ctl
//   19     -       SEL[19]    CAP
//   18     -       SEL[18]    RDW[3]
//   17     -       SEL[17]    RDW[2]
//   16     -       SEL[16]    RDW[1]
//   15     -       SEL[15]    RDW[0]
//   14     -       SEL[14]    RST[3]
//   13     -       SEL[13]    RST[2]
//   12     -       SEL[12]    RST[1]
//   11     -       SEL[11]    RST[0]
//   10     -       SEL[10]    TRK
//    9     -       SEL[9]     TST
//    8     -       SEL[8]     RDO
//    7     -       SEL[7]     CLR
//    6     -       SEL[6]     M[3]
//    5     CLK     SEL[5]     M[2]
//    4     RSTN    SEL[4]     M[1]
//    3     PD      SEL[3]     M[0]
//    2     TRIG    SEL[2]     VALID
//    1     READ    SEL[1]     BUSY
//    0     TEST    SEL[0]     HOLD
//
// dout_sel bits 31 to 20 are SEL[31] to SEL[20].

module sca_seq_cosim #(
  parameter int CHANNELS = 4
) (
  input  logic [5:0]  din,
  output logic [31:0] dout_sel,
  output logic [19:0] dout_ctl
);

  sca_seq #(
    .CHANNELS (CHANNELS)
  ) sequencer (
    .CLK   (din[5]),
    .RSTN  (din[4]),
    .PD    (din[3]),
    .TRIG  (din[2]),
    .READ  (din[1]),
    .TEST  (din[0]),
    .SEL   (dout_sel),
    .CAP   (dout_ctl[19]),
    .RDW   (dout_ctl[18:15]),
    .RST   (dout_ctl[14:11]),
    .TRK   (dout_ctl[10]),
    .TST   (dout_ctl[9]),
    .RDO   (dout_ctl[8]),
    .CLR   (dout_ctl[7]),
    .M     (dout_ctl[6:3]),
    .VALID (dout_ctl[2]),
    .BUSY  (dout_ctl[1]),
    .HOLD  (dout_ctl[0])
  );

endmodule
