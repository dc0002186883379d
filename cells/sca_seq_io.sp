* ---------------------------------------------------------------------------
* sca_seq_io.sp    sequencer logic with bridges and buffers
* ---------------------------------------------------------------------------

.subckt sca_seq_io VDDD VSS CLK RSTN PD TRIG READ TEST SEL0 SEL1 SEL2 SEL3
+ SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28
+ SEL29 SEL30 SEL31 CAP RDW0 RDW1 RDW2 RDW3 RST0 RST1 RST2 RST3 TRK TST RDO
+ CLR M0 M1 M2 M3 VALID BUSY HOLD

* ---------------------------------------------------------------------------
* Input bridges
* ---------------------------------------------------------------------------

ain [%vd(CLK VSS) %vd(RSTN VSS) %vd(PD VSS) %vd(TRIG VSS) %vd(READ VSS)
+ %vd(TEST VSS)]
+ [dclk drstn dpd dtrig dread dtest] seq_input

.model seq_input adc_bridge(
+ in_low     = {0.35*vddd}
+ in_high    = {0.65*vddd}
+ rise_delay = 50p                     $ input buffer, estimate
+ fall_delay = 50p)

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------

* d_cosim binds each vector from its most significant bit, in the order
* din, dout_sel, dout_ctl of sca_seq_cosim.
aseq [dclk drstn dpd dtrig dread dtest]
+ [dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22
+ dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12
+ dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0
+ dcap drdw3 drdw2 drdw1 drdw0 drst3 drst2 drst1 drst0 dtrk dtst drdo dclr
+ dm3 dm2 dm1 dm0 dvalid dbusy dhold] seq_logic

* The including deck defines seq_logic as a d_cosim model with delay = 300p
* and simulation set to the recorder's or the one-channel library.

* ---------------------------------------------------------------------------
* Output bridges and buffers
* ---------------------------------------------------------------------------

aout [dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10
+ dsel11 dsel12 dsel13 dsel14 dsel15 dsel16 dsel17 dsel18 dsel19 dsel20
+ dsel21 dsel22 dsel23 dsel24 dsel25 dsel26 dsel27 dsel28 dsel29 dsel30
+ dsel31 dcap drdw0 drdw1 drdw2 drdw3 drst0 drst1 drst2 drst3 dtrk dtst drdo
+ dclr dm0 dm1 dm2 dm3 dvalid dbusy dhold]
+ [%vd(bsel0 VSS) %vd(bsel1 VSS) %vd(bsel2 VSS) %vd(bsel3 VSS)
+ %vd(bsel4 VSS) %vd(bsel5 VSS) %vd(bsel6 VSS) %vd(bsel7 VSS) %vd(bsel8 VSS)
+ %vd(bsel9 VSS) %vd(bsel10 VSS) %vd(bsel11 VSS) %vd(bsel12 VSS)
+ %vd(bsel13 VSS) %vd(bsel14 VSS) %vd(bsel15 VSS) %vd(bsel16 VSS)
+ %vd(bsel17 VSS) %vd(bsel18 VSS) %vd(bsel19 VSS) %vd(bsel20 VSS)
+ %vd(bsel21 VSS) %vd(bsel22 VSS) %vd(bsel23 VSS) %vd(bsel24 VSS)
+ %vd(bsel25 VSS) %vd(bsel26 VSS) %vd(bsel27 VSS) %vd(bsel28 VSS)
+ %vd(bsel29 VSS) %vd(bsel30 VSS) %vd(bsel31 VSS) %vd(bcap VSS)
+ %vd(brdw0 VSS) %vd(brdw1 VSS) %vd(brdw2 VSS) %vd(brdw3 VSS) %vd(brst0 VSS)
+ %vd(brst1 VSS) %vd(brst2 VSS) %vd(brst3 VSS) %vd(btrk VSS) %vd(btst VSS)
+ %vd(brdo VSS) %vd(bclr VSS) %vd(bm0 VSS) %vd(bm1 VSS) %vd(bm2 VSS)
+ %vd(bm3 VSS) %vd(bvalid VSS) %vd(bbusy VSS) %vd(bhold VSS)] seq_output

.model seq_output dac_bridge(
+ out_low   = 0
+ out_high  = {vddd}
+ out_undef = {0.5*vddd}
+ t_rise    = 100p
+ t_fall    = 100p)

xbuf_sel0  bsel0  VSS VSS VDDD VDDD SEL0  sky130_fd_sc_hd__buf_2
xbuf_sel1  bsel1  VSS VSS VDDD VDDD SEL1  sky130_fd_sc_hd__buf_2
xbuf_sel2  bsel2  VSS VSS VDDD VDDD SEL2  sky130_fd_sc_hd__buf_2
xbuf_sel3  bsel3  VSS VSS VDDD VDDD SEL3  sky130_fd_sc_hd__buf_2
xbuf_sel4  bsel4  VSS VSS VDDD VDDD SEL4  sky130_fd_sc_hd__buf_2
xbuf_sel5  bsel5  VSS VSS VDDD VDDD SEL5  sky130_fd_sc_hd__buf_2
xbuf_sel6  bsel6  VSS VSS VDDD VDDD SEL6  sky130_fd_sc_hd__buf_2
xbuf_sel7  bsel7  VSS VSS VDDD VDDD SEL7  sky130_fd_sc_hd__buf_2
xbuf_sel8  bsel8  VSS VSS VDDD VDDD SEL8  sky130_fd_sc_hd__buf_2
xbuf_sel9  bsel9  VSS VSS VDDD VDDD SEL9  sky130_fd_sc_hd__buf_2
xbuf_sel10 bsel10 VSS VSS VDDD VDDD SEL10 sky130_fd_sc_hd__buf_2
xbuf_sel11 bsel11 VSS VSS VDDD VDDD SEL11 sky130_fd_sc_hd__buf_2
xbuf_sel12 bsel12 VSS VSS VDDD VDDD SEL12 sky130_fd_sc_hd__buf_2
xbuf_sel13 bsel13 VSS VSS VDDD VDDD SEL13 sky130_fd_sc_hd__buf_2
xbuf_sel14 bsel14 VSS VSS VDDD VDDD SEL14 sky130_fd_sc_hd__buf_2
xbuf_sel15 bsel15 VSS VSS VDDD VDDD SEL15 sky130_fd_sc_hd__buf_2
xbuf_sel16 bsel16 VSS VSS VDDD VDDD SEL16 sky130_fd_sc_hd__buf_2
xbuf_sel17 bsel17 VSS VSS VDDD VDDD SEL17 sky130_fd_sc_hd__buf_2
xbuf_sel18 bsel18 VSS VSS VDDD VDDD SEL18 sky130_fd_sc_hd__buf_2
xbuf_sel19 bsel19 VSS VSS VDDD VDDD SEL19 sky130_fd_sc_hd__buf_2
xbuf_sel20 bsel20 VSS VSS VDDD VDDD SEL20 sky130_fd_sc_hd__buf_2
xbuf_sel21 bsel21 VSS VSS VDDD VDDD SEL21 sky130_fd_sc_hd__buf_2
xbuf_sel22 bsel22 VSS VSS VDDD VDDD SEL22 sky130_fd_sc_hd__buf_2
xbuf_sel23 bsel23 VSS VSS VDDD VDDD SEL23 sky130_fd_sc_hd__buf_2
xbuf_sel24 bsel24 VSS VSS VDDD VDDD SEL24 sky130_fd_sc_hd__buf_2
xbuf_sel25 bsel25 VSS VSS VDDD VDDD SEL25 sky130_fd_sc_hd__buf_2
xbuf_sel26 bsel26 VSS VSS VDDD VDDD SEL26 sky130_fd_sc_hd__buf_2
xbuf_sel27 bsel27 VSS VSS VDDD VDDD SEL27 sky130_fd_sc_hd__buf_2
xbuf_sel28 bsel28 VSS VSS VDDD VDDD SEL28 sky130_fd_sc_hd__buf_2
xbuf_sel29 bsel29 VSS VSS VDDD VDDD SEL29 sky130_fd_sc_hd__buf_2
xbuf_sel30 bsel30 VSS VSS VDDD VDDD SEL30 sky130_fd_sc_hd__buf_2
xbuf_sel31 bsel31 VSS VSS VDDD VDDD SEL31 sky130_fd_sc_hd__buf_2
xbuf_cap   bcap   VSS VSS VDDD VDDD CAP   sky130_fd_sc_hd__buf_2
xbuf_rdw0  brdw0  VSS VSS VDDD VDDD RDW0  sky130_fd_sc_hd__buf_2
xbuf_rdw1  brdw1  VSS VSS VDDD VDDD RDW1  sky130_fd_sc_hd__buf_2
xbuf_rdw2  brdw2  VSS VSS VDDD VDDD RDW2  sky130_fd_sc_hd__buf_2
xbuf_rdw3  brdw3  VSS VSS VDDD VDDD RDW3  sky130_fd_sc_hd__buf_2
xbuf_rst0  brst0  VSS VSS VDDD VDDD RST0  sky130_fd_sc_hd__buf_2
xbuf_rst1  brst1  VSS VSS VDDD VDDD RST1  sky130_fd_sc_hd__buf_2
xbuf_rst2  brst2  VSS VSS VDDD VDDD RST2  sky130_fd_sc_hd__buf_2
xbuf_rst3  brst3  VSS VSS VDDD VDDD RST3  sky130_fd_sc_hd__buf_2
xbuf_trk   btrk   VSS VSS VDDD VDDD TRK   sky130_fd_sc_hd__buf_2
xbuf_tst   btst   VSS VSS VDDD VDDD TST   sky130_fd_sc_hd__buf_2
xbuf_rdo   brdo   VSS VSS VDDD VDDD RDO   sky130_fd_sc_hd__buf_2
xbuf_clr   bclr   VSS VSS VDDD VDDD CLR   sky130_fd_sc_hd__buf_2
xbuf_m0    bm0    VSS VSS VDDD VDDD M0    sky130_fd_sc_hd__buf_2
xbuf_m1    bm1    VSS VSS VDDD VDDD M1    sky130_fd_sc_hd__buf_2
xbuf_m2    bm2    VSS VSS VDDD VDDD M2    sky130_fd_sc_hd__buf_2
xbuf_m3    bm3    VSS VSS VDDD VDDD M3    sky130_fd_sc_hd__buf_2
xbuf_valid bvalid VSS VSS VDDD VDDD VALID sky130_fd_sc_hd__buf_2
xbuf_busy  bbusy  VSS VSS VDDD VDDD BUSY  sky130_fd_sc_hd__buf_2
xbuf_hold  bhold  VSS VSS VDDD VDDD HOLD  sky130_fd_sc_hd__buf_2

.ends sca_seq_io
