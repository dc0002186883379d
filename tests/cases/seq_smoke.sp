seq_smoke: sequencer frame through bridges and kit buffers
* ---------------------------------------------------------------------------
* seq_smoke.sp    one sequencer frame, capture into readout
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/sca_seq_io.sp

.model seq_logic d_cosim(
+ simulation = "$ROOT/build/logic/sca_seq_cosim.so"
+ delay      = 300p)                   $ dfrtp_1 clock to Q, tt, light load

.param vdd  = 1.8
.param vddd = 1.8
.option num_threads=1

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vvddd VDDD 0 {vddd}
vvss  VSS  0 0

* ---------------------------------------------------------------------------
* Clock, 20 MHz in capture and 2 MHz from the middle of HOLD
* ---------------------------------------------------------------------------

* The switch instant lies in a low phase of both clocks, so the 50 ohm line
* sees a long low phase and no runt pulse.
.param tswitch = 2.490u
.param tclk2   = 2.600u
.param duty2   = 0.5
vclk20 clk20 0 pulse(0 {vddd} 10n 1n 1n 24n 50n)
vclk2  clk2  0 pulse(0 {vddd} {tclk2} 1n 1n {duty2*500n - 1n} 500n)
bclk   clksrc 0 v = time < tswitch ? v(clk20) : v(clk2)
rclk   clksrc CLK 50

* ---------------------------------------------------------------------------
* Control inputs
* ---------------------------------------------------------------------------

* PD release after RSTN, TEST pulse in clear, TRIG in ARM, READ in HOLD,
* then a second TRIG in readout that must be ignored. READ lasts one 2 MHz
* period plus 100 ns, the shortest the pin allows, and rises 10 ns after a
* CLK edge, so exactly one rising edge samples it.
.param tread = 3.110u
.param wread = 600n
vrstn rstnsrc 0 pwl(0 0 100n 0 101n {vddd})
vpd   pdsrc   0 pwl(0 {vddd} 200n {vddd} 201n 0)
vtest testsrc 0 pwl(0 0 400n 0 401n {vddd} 600n {vddd} 601n 0)
vtrig trigsrc 0 pwl(0 0 1.213u 0 1.214u {vddd} 1.513u {vddd} 1.514u 0
+ 5.413u 0 5.414u {vddd} 6.013u {vddd} 6.014u 0)
vread readsrc 0 pwl(0 0 {tread} 0 {tread + 1n} {vddd} {tread + wread} {vddd}
+ {tread + wread + 1n} 0)

rrstn rstnsrc RSTN 50
rpd   pdsrc   PD   50
rtest testsrc TEST 50
rtrig trigsrc TRIG 50
rread readsrc READ 50

* ---------------------------------------------------------------------------
* Sequencer and loads
* ---------------------------------------------------------------------------

xseq VDDD VSS CLK RSTN PD TRIG READ TEST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19
+ SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 CAP
+ RDW0 RDW1 RDW2 RDW3 RST0 RST1 RST2 RST3 TRK TST RDO CLR M0 M1 M2 M3 VALID
+ BUSY HOLD
+ sca_seq_io

* Estimated load of each control line: gate inputs in four channels and wire.
cload_sel0  SEL0  0 50f
cload_sel1  SEL1  0 50f
cload_sel2  SEL2  0 50f
cload_sel3  SEL3  0 50f
cload_sel4  SEL4  0 50f
cload_sel5  SEL5  0 50f
cload_sel6  SEL6  0 50f
cload_sel7  SEL7  0 50f
cload_sel8  SEL8  0 50f
cload_sel9  SEL9  0 50f
cload_sel10 SEL10 0 50f
cload_sel11 SEL11 0 50f
cload_sel12 SEL12 0 50f
cload_sel13 SEL13 0 50f
cload_sel14 SEL14 0 50f
cload_sel15 SEL15 0 50f
cload_sel16 SEL16 0 50f
cload_sel17 SEL17 0 50f
cload_sel18 SEL18 0 50f
cload_sel19 SEL19 0 50f
cload_sel20 SEL20 0 50f
cload_sel21 SEL21 0 50f
cload_sel22 SEL22 0 50f
cload_sel23 SEL23 0 50f
cload_sel24 SEL24 0 50f
cload_sel25 SEL25 0 50f
cload_sel26 SEL26 0 50f
cload_sel27 SEL27 0 50f
cload_sel28 SEL28 0 50f
cload_sel29 SEL29 0 50f
cload_sel30 SEL30 0 50f
cload_sel31 SEL31 0 50f
cload_cap   CAP   0 50f
cload_rdw0  RDW0  0 50f
cload_rdw1  RDW1  0 50f
cload_rdw2  RDW2  0 50f
cload_rdw3  RDW3  0 50f
cload_rst0  RST0  0 50f
cload_rst1  RST1  0 50f
cload_rst2  RST2  0 50f
cload_rst3  RST3  0 50f
cload_trk   TRK   0 50f
cload_tst   TST   0 50f
cload_rdo   RDO   0 50f
cload_clr   CLR   0 50f
cload_m0    M0    0 50f
cload_m1    M1    0 50f
cload_m2    M2    0 50f
cload_m3    M3    0 50f
cload_valid VALID 0 50f
cload_busy  BUSY  0 50f
cload_hold  HOLD  0 50f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save CLK RSTN PD TRIG READ TEST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9
save SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21
save SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 CAP RDW0
save RDW1 RDW2 RDW3 RST0 RST1 RST2 RST3 TRK TST RDO CLR M0 M1 M2 M3 VALID
save BUSY HOLD
tran 1n 13.2u 0 1n
wrdata seq_smoke.txt CLK RSTN PD TRIG READ TEST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19
+ SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 CAP
+ RDW0 RDW1 RDW2 RDW3 RST0 RST1 RST2 RST3 TRK TST RDO CLR M0 M1 M2 M3 VALID
+ BUSY HOLD
.endc

.end
