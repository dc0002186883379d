* ---------------------------------------------------------------------------
* gigue_echo.sp    four-channel recorder top and its shared part
* ---------------------------------------------------------------------------

.include sca_seq_io.sp

* ---------------------------------------------------------------------------
* Bias and output path
* ---------------------------------------------------------------------------

.subckt gigue_echo_analog VDDA VSS PD VREF VTEST AOUT0 AOUT1 AOUT2 AOUT3
+ M0 M1 M2 M3 OUT IB0 IB1 IB2 IB3

XBIAS VDDA VSS PD IB0 IB1 IB2 IB3 IBUF cgm_bias
XMUX  VDDA VSS AOUT0 AOUT1 AOUT2 AOUT3 MOUT M0 M1 M2 M3 out_mux
XBUF  VDDA VSS MOUT OUT IBUF PD out_buffer

* estimated wire loads
CW_VREF  VREF  VSS 80f
CW_VTEST VTEST VSS 60f
CW_AOUT0 AOUT0 VSS 20f
CW_AOUT1 AOUT1 VSS 20f
CW_AOUT2 AOUT2 VSS 20f
CW_AOUT3 AOUT3 VSS 20f
CW_MOUT  MOUT  VSS 30f

.ends gigue_echo_analog

* ---------------------------------------------------------------------------
* Everything but the channels
* ---------------------------------------------------------------------------

* The one-channel benches instantiate this part with channel 0 alone, so
* they share the recorder's wiring and wire loads.
.subckt gigue_echo_shared VDDA VDDD VSS VREF VTEST OUT
+ CLK PD RSTN TRIG READ TEST VALID BUSY HOLD
+ AOUT0 AOUT1 AOUT2 AOUT3 IB0 IB1 IB2 IB3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ CAP RDW0 RDW1 RDW2 RDW3 RST0 RST1 RST2 RST3 TRK TST RDO CLR

XSEQ VDDD VSS CLK RSTN PD TRIG READ TEST
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ CAP RDW0 RDW1 RDW2 RDW3 RST0 RST1 RST2 RST3 TRK TST RDO CLR
+ M0 M1 M2 M3 VALID BUSY HOLD sca_seq_io

XANALOG VDDA VSS PD VREF VTEST AOUT0 AOUT1 AOUT2 AOUT3
+ M0 M1 M2 M3 OUT IB0 IB1 IB2 IB3 gigue_echo_analog

* estimated wire loads
CW_SEL0  SEL0  VSS 40f
CW_SEL1  SEL1  VSS 40f
CW_SEL2  SEL2  VSS 40f
CW_SEL3  SEL3  VSS 40f
CW_SEL4  SEL4  VSS 40f
CW_SEL5  SEL5  VSS 40f
CW_SEL6  SEL6  VSS 40f
CW_SEL7  SEL7  VSS 40f
CW_SEL8  SEL8  VSS 40f
CW_SEL9  SEL9  VSS 40f
CW_SEL10 SEL10 VSS 40f
CW_SEL11 SEL11 VSS 40f
CW_SEL12 SEL12 VSS 40f
CW_SEL13 SEL13 VSS 40f
CW_SEL14 SEL14 VSS 40f
CW_SEL15 SEL15 VSS 40f
CW_SEL16 SEL16 VSS 40f
CW_SEL17 SEL17 VSS 40f
CW_SEL18 SEL18 VSS 40f
CW_SEL19 SEL19 VSS 40f
CW_SEL20 SEL20 VSS 40f
CW_SEL21 SEL21 VSS 40f
CW_SEL22 SEL22 VSS 40f
CW_SEL23 SEL23 VSS 40f
CW_SEL24 SEL24 VSS 40f
CW_SEL25 SEL25 VSS 40f
CW_SEL26 SEL26 VSS 40f
CW_SEL27 SEL27 VSS 40f
CW_SEL28 SEL28 VSS 40f
CW_SEL29 SEL29 VSS 40f
CW_SEL30 SEL30 VSS 40f
CW_SEL31 SEL31 VSS 40f
CW_CAP   CAP   VSS 60f
CW_TRK   TRK   VSS 60f
CW_TST   TST   VSS 60f
CW_RDO   RDO   VSS 60f
CW_CLR   CLR   VSS 60f
CW_CLK   CLK   VSS 80f

.ends gigue_echo_shared

* ---------------------------------------------------------------------------
* Recorder
* ---------------------------------------------------------------------------

.subckt gigue_echo VDDA VDDD VSS VIN0 VIN1 VIN2 VIN3 VREF VTEST OUT
+ CLK PD RSTN TRIG READ TEST VALID BUSY HOLD

XSHARED VDDA VDDD VSS VREF VTEST OUT
+ CLK PD RSTN TRIG READ TEST VALID BUSY HOLD
+ AOUT0 AOUT1 AOUT2 AOUT3 IB0 IB1 IB2 IB3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ CAP RDW0 RDW1 RDW2 RDW3 RST0 RST1 RST2 RST3 TRK TST RDO CLR gigue_echo_shared

XCH0 VDDA VSS VIN0 VREF VTEST CLK AOUT0 IB0 PD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ CAP RDW0 RST0 TRK TST RDO CLR sca_channel

XCH1 VDDA VSS VIN1 VREF VTEST CLK AOUT1 IB1 PD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ CAP RDW1 RST1 TRK TST RDO CLR sca_channel

XCH2 VDDA VSS VIN2 VREF VTEST CLK AOUT2 IB2 PD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ CAP RDW2 RST2 TRK TST RDO CLR sca_channel

XCH3 VDDA VSS VIN3 VREF VTEST CLK AOUT3 IB3 PD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ CAP RDW3 RST3 TRK TST RDO CLR sca_channel

.ends gigue_echo
