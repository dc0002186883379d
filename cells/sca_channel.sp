* ---------------------------------------------------------------------------
* sca_channel.sp    32-cell reference-side sampling channel
* ---------------------------------------------------------------------------

.include sca_amp.sp

* ---------------------------------------------------------------------------
* Gates on VDDA
* ---------------------------------------------------------------------------

.subckt ch_inv A Y VDDA VSS
XMN Y A VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends ch_inv

* 1 ns per stage at tt, for the break-before-make gap
.subckt ch_inv_slow A Y VDDA VSS
XMN Y A VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends ch_inv_slow

* phase-line driver for 16 cells and 170 fF of drawn line
.subckt ch_inv_drive A Y VDDA VSS
XMN Y A VSS  VSS  sky130_fd_pr__nfet_01v8 W=6.0  L=0.15 nf=6 ad=0.87 as=1.16 pd=7.74  ps=10.32
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12.0 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
.ends ch_inv_drive

.subckt ch_nand2 A B Y VDDA VSS
XMN1 Y  A X   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 X  B VSS VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 Y  A VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 Y  B VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ch_nand2

.subckt ch_nand3 A B C Y VDDA VSS
XMN1 Y  A X1  VSS  sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 X1 B X2  VSS  sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 X2 C VSS VSS  sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 Y  A VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 Y  B VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 Y  C VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ch_nand3

.subckt ch_nor2 A B Y VDDA VSS
XMN1 Y  A VSS VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 Y  B VSS VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 Y  A X   VDDA sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 X  B VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ch_nor2

* ahead of a phase-line driver, three times ch_nor2 to keep its fanout
.subckt ch_nor2_drive A B Y VDDA VSS
XMN1 Y  A VSS VSS  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=3 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMN2 Y  B VSS VSS  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=3 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMP1 Y  A X   VDDA sky130_fd_pr__pfet_01v8 W=6.0 L=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMP2 X  B VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.0 L=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends ch_nor2_drive

* ---------------------------------------------------------------------------
* Steering switches
* ---------------------------------------------------------------------------

* S1 and ST: low-threshold pair, since a standard gate is nearly off at
* 0.8 to 1.1 V on 1.62 V
.subckt ch_switch_lvt A B ON ONB VDDA VSS
XMN A ON  B VSS  sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=4 ad=1.02 as=1.53 pd=8.04 ps=12.06 $ 1 kohm alone at 1.2 V, ss_cold
XMP A ONB B VDDA sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=4 ad=2.04 as=3.06 pd=14.04 ps=21.06 $ 1 kohm alone at 0.6 V, ss_cold
.ends ch_switch_lvt

* S2 works at VREF, where the nfet does the work
.subckt ch_switch_ref A B ON ONB VDDA VSS
XMN A ON  B VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 600 ohm at 0.65 V, ss_cold
XMP A ONB B VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances the nfet's clock feedthrough
.ends ch_switch_ref

* S3 opens 2 to 4 ns before a cell connects, while the amplifier runs open
* loop. An nfet with a half-size dummy on B leaves almost no charge on the
* summing node. A pfet would add only its gate overlap at VREF, which made
* the output drift by 10 to 25 mV in that gap.
.subckt ch_switch_reset A B ON ONB VSS
XMN A ON  B VSS sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 2.5 kohm, resets in 50 ns
XMD B ONB B VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, half the switch
.ends ch_switch_reset

* ---------------------------------------------------------------------------
* Storage cell with its driver
* ---------------------------------------------------------------------------

* The select latch is transparent only while the phase is low, so the
* logic can never reopen a cell after its sampling edge.
.subckt ch_cell PL REFL SEL PH PHB VDDA VSS

* select latch
XML1 SL PHB SEL VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XML2 SL PH  SEL VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* enable, fast turn-off from PH. SL drives the bottom of the stack, whose
* drain does not swing, to keep the phase's coupling off the held select.
XMN1 ENB PH X   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 X   SL VSS VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 ENB SL VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 ENB PH VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ sampling edge
XMN3 EN  ENB VSS VSS  sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN 30 ps behind ENB
XMP3 EN  ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cell switch and capacitor
XMS1 TOP EN  REFL VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 kohm at VREF, tau 1.2 ns
XMS2 TOP ENB REFL VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedthrough against the nfet
XC   TOP PL sky130_fd_pr__cap_mim_m3_1 W=10.6 L=10.6 $ 200 fF at the low capacitance corner
.ends ch_cell

* The transistors of a cell, drawn beside each end cell so that cells 0 and
* 31 have the same neighbours as the others. Every nfet terminal is on VSS
* and every pfet terminal on VDDA. Only the enable stack keeps its own
* middle node, which has no contact.
.subckt ch_cell_dummy VDDA VSS
XML1 VSS  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XML2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN1 VSS  VSS  X    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 X    VSS  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMN3 VSS  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMP3 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.0  L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMS1 VSS  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
XMS2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends ch_cell_dummy

* ---------------------------------------------------------------------------
* Channel
* ---------------------------------------------------------------------------

.subckt sca_channel VDDA VSS VIN VREF VTEST CLK AOUT IBIAS PD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ CAP RDW RST TRK TST RDO CLR

* control decode
XIPD  PD   PDB  VDDA VSS ch_inv
XITS  TST  TSTB VDDA VSS ch_inv
XNS1  TRK TSTB S1B  VDDA VSS ch_nand2
XIS1  S1B  S1   VDDA VSS ch_inv
XNST  TRK TST  STB  VDDA VSS ch_nand2
XIST  STB  ST   VDDA VSS ch_inv
XNS2  TRK CLRD S2B  VDDA VSS ch_nor2
XIS2  S2B  S2   VDDA VSS ch_inv
XIS3  RST  S3B  VDDA VSS ch_inv
XIS4  RDO  S4B  VDDA VSS ch_inv
XITK  TRK  TRKB VDDA VSS ch_inv
XNW   RDWD CLR WB   VDDA VSS ch_nor2
XIW   WB   W    VDDA VSS ch_inv

* S2 opens 2 ns after CLR falls, so the reference line is held while the
* cleared cells turn off and their charge cannot kick the amplifier
XDC1  CLR   CLRX  VDDA VSS ch_inv_slow
XDC2  CLRX  CLRD  VDDA VSS ch_inv_slow

* RST falls and RDW rises on one edge, so RDW reaches the write gate through
* two slow stages, 1.3 ns late at tt and 1.1 ns at ff_hot. A cell's EN then
* rises 1.9 ns or more after S3 is off, with room for skew between the two
* control buffers. On RDW's fall the delay keeps the select latches shut
* until SEL has moved.
XDR1  RDW   RDWX  VDDA VSS ch_inv_slow
XDR2  RDWX  RDWD  VDDA VSS ch_inv_slow

* clock gate and splitter, odd and even paths matched
XNEN  CAP   PDB   ENB  VDDA VSS ch_nand2
XIEN  ENB   EN    VDDA VSS ch_inv
XGC   CLK   EN    CKB  VDDA VSS ch_nand2 $ nothing toggles past here in power-down
XGO   CKB   EN    NO   VDDA VSS ch_nand2
XMTN  CKB   VDDA  NE   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the odd path's NAND
XMTP  CKB   VSS   NE   VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOE  NE  ODLY  PEI  VDDA VSS ch_nor2
XNOO  NO  EDLY  POI  VDDA VSS ch_nor2

* non-overlap delays, even count of slow stages
XDE1 PEI  DE1  VDDA VSS ch_inv_slow
XDE2 DE1  EDLY VDDA VSS ch_inv_slow
XDO1 POI  DO1  VDDA VSS ch_inv_slow
XDO2 DO1  ODLY VDDA VSS ch_inv_slow

* phase drivers
XPE  PEI W  PEB  VDDA VSS ch_nor2_drive
XDE  PEB    PHE  VDDA VSS ch_inv_drive
XDEB PHE    PHEB VDDA VSS ch_inv_drive
XPO  POI W  POB  VDDA VSS ch_nor2_drive
XDO  POB    PHO  VDDA VSS ch_inv_drive
XDOB PHO    PHOB VDDA VSS ch_inv_drive

* steering switches
XS1 VIN   PL   S1 S1B VDDA VSS ch_switch_lvt
XST VTEST PL   ST STB VDDA VSS ch_switch_lvt
XS2 VREF  REFL S2 S2B VDDA VSS ch_switch_ref
XS3 AOUT  REFL RST S3B VSS ch_switch_reset
XS4 AOUT  PL   RDO S4B VDDA VSS ch_switch_lvt

* plate-line clamp, on during capture only. The onset sits near 0.55 V at
* every corner, because the replica's source is VREF and XMCL trips at 23
* times its current density. A sample stored below about 0.5 V takes every
* other node below VSS while it is read, so XMCU holds PL at 0.41 V (ss_cold)
* to 0.53 V (ss_hot) against VIN at 0 V through S1. At a third of its width it
* let PL fall to 0.35 V at ss_hot, and a cell holding 1.2 V then lost 2.5 mV
* while the clamped samples were read. In readout it would load the
* amplifier's output, so it is switched off there. XMCU is drawn at
* L=0.18 because at 0.15 um it leaked 0.4 uA into the plate line at ff_hot.
* XCG holds VG while PL falls through XMCL's gate capacitance, so the clamp
* turns on within a 1 ns edge.
* Both clamps follow TRK rather than S1, so that a TEST frame draws the same
* replica current through VREF as a normal frame and its pedestals hold for both.
XMCB  VG   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     W=1.5 L=0.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  $ 1 uA
XMCA  VG   VG    VREF VSS  sky130_fd_pr__nfet_01v8_lvt W=10  L=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ replica of the clamp
XMCP  VG   TRKB  VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ off outside capture
XMCL  X    VG    PL   VSS  sky130_fd_pr__nfet_01v8_lvt W=12  L=0.5  nf=4 ad=2.61 as=1.74 pd=19.74 ps=13.16 $ trips at 28 uA
XMCS  X    IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     W=42  L=0.5  nf=4 ad=6.09 as=9.14 pd=22.58 ps=33.87 $ 28 uA, twice the first for XMCU's larger gate
XMCQ  X    PDB   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ off in power-down
XMCU  PL   X     VDDA VDDA sky130_fd_pr__pfet_01v8     W=96  L=0.18 nf=24 ad=5.8 as=6.04 pd=50.9 ps=53.0 $ PL at 0.53 V against 0 V at ss_hot
XMCU2 PL   X     VDDA VDDA sky130_fd_pr__pfet_01v8     W=96  L=0.18 nf=24 ad=5.8 as=6.04 pd=50.9 ps=53.0 $ second half, the models end at 100 um
XCG   VG   VSS   sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* plate-line limit from above, on during capture only. The reference XMHR
* has its source and n-well on VREF and its gate on PD. The sense device XMHS
* is two fingers of the same device, with source and n-well on PL and gate on
* VREF, so none has body bias and at PL = 2 VREF each finger carries the
* reference's current at every corner. XMHB sinks 2.5 times the reference's
* current from the sense node Y, so Y stays low and XMHN off until PL passes
* 2 VREF by the margin that this ratio sets. In DC sweeps of this schematic
* in capture, VIN through 100 ohm, at each crossing of 1.62 and 1.98 V, 0 and
* 70 C and tt, ss, ff, sf and fs, Y reaches 0.3 V at an input of 1.22 V (fs,
* 70 C) to 1.31 V (sf, 70 C), the limit takes at most 4.7 uA from the input
* at 1.2 V (fs, 70 C), and VIN at VDDA = 1.62 V leaves PL at 1.26 to 1.32 V.
* The cells that sample an overload store the level at which PL is held,
* and while a low sample is read their top plates sit below VSS and draw
* charge from the summing node, so that level is kept near 1.3 V. XMHN is a
* low-threshold device of 32 um, so that it sinks the ff_hot overload current
* (2.7 mA) with Y at 0.74 V and PL at 1.31 V (overload bench, schematic).
* The mirror is at L = 0.5 um to keep its capacitance off Y, so that Y rises
* within a few ns of an overload at ss_hot.
* XMHT opens outside capture, so that the sense device draws nothing from the
* amplifier's output, and XMHO then holds Y low. The reference runs whenever
* the channel is awake, so that its mirror has settled before capture, and
* draws 0.18 to 2.4 uA from VREF.
XMHR  D    PD    VREF VREF sky130_fd_pr__pfet_01v8_lvt W=1    L=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ reference at Vsg = VREF, the sense's twin
XMHD  D    D     VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8    L=0.5 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ wide, so that XMHR keeps 0.13 V or more across it (fs, 0 C)
XMHB  Y    D     VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=20   L=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ sinks 2.5 times the reference, 1.25 times a sense finger's current at PL = 2 VREF
XMHS  M    VREF  PL   PL   sky130_fd_pr__pfet_01v8_lvt W=2    L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ sense at Vsg = PL - VREF, two fingers each the twin of XMHR
XMHT  Y    TRKB  M    VDDA sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMHO  Y    TRKB  VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ Y low outside capture
XMHN  PL   Y     VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=32   L=0.15 nf=4 ad=4.64 as=6.96 pd=37.16 ps=55.74 $ 2.7 mA at ff_hot

* amplifier
XAMP VDDA VSS VREF REFL AOUT IBIAS PD sca_amp

* cells, even on the high phase and odd on the low phase
XC0  PL REFL SEL0  PHE PHEB VDDA VSS ch_cell
XC1  PL REFL SEL1  PHO PHOB VDDA VSS ch_cell
XC2  PL REFL SEL2  PHE PHEB VDDA VSS ch_cell
XC3  PL REFL SEL3  PHO PHOB VDDA VSS ch_cell
XC4  PL REFL SEL4  PHE PHEB VDDA VSS ch_cell
XC5  PL REFL SEL5  PHO PHOB VDDA VSS ch_cell
XC6  PL REFL SEL6  PHE PHEB VDDA VSS ch_cell
XC7  PL REFL SEL7  PHO PHOB VDDA VSS ch_cell
XC8  PL REFL SEL8  PHE PHEB VDDA VSS ch_cell
XC9  PL REFL SEL9  PHO PHOB VDDA VSS ch_cell
XC10 PL REFL SEL10 PHE PHEB VDDA VSS ch_cell
XC11 PL REFL SEL11 PHO PHOB VDDA VSS ch_cell
XC12 PL REFL SEL12 PHE PHEB VDDA VSS ch_cell
XC13 PL REFL SEL13 PHO PHOB VDDA VSS ch_cell
XC14 PL REFL SEL14 PHE PHEB VDDA VSS ch_cell
XC15 PL REFL SEL15 PHO PHOB VDDA VSS ch_cell
XC16 PL REFL SEL16 PHE PHEB VDDA VSS ch_cell
XC17 PL REFL SEL17 PHO PHOB VDDA VSS ch_cell
XC18 PL REFL SEL18 PHE PHEB VDDA VSS ch_cell
XC19 PL REFL SEL19 PHO PHOB VDDA VSS ch_cell
XC20 PL REFL SEL20 PHE PHEB VDDA VSS ch_cell
XC21 PL REFL SEL21 PHO PHOB VDDA VSS ch_cell
XC22 PL REFL SEL22 PHE PHEB VDDA VSS ch_cell
XC23 PL REFL SEL23 PHO PHOB VDDA VSS ch_cell
XC24 PL REFL SEL24 PHE PHEB VDDA VSS ch_cell
XC25 PL REFL SEL25 PHO PHOB VDDA VSS ch_cell
XC26 PL REFL SEL26 PHE PHEB VDDA VSS ch_cell
XC27 PL REFL SEL27 PHO PHOB VDDA VSS ch_cell
XC28 PL REFL SEL28 PHE PHEB VDDA VSS ch_cell
XC29 PL REFL SEL29 PHO PHOB VDDA VSS ch_cell
XC30 PL REFL SEL30 PHE PHEB VDDA VSS ch_cell
XC31 PL REFL SEL31 PHO PHOB VDDA VSS ch_cell

* dummy transistors beside cells 0 and 31
XCD0 VDDA VSS ch_cell_dummy
XCD1 VDDA VSS ch_cell_dummy

.ends sca_channel
