* ---------------------------------------------------------------------------
* channel_frame.inc    one channel with the recorder's logic, bias and output
* ---------------------------------------------------------------------------

* Channel 0 alone, with the sequencer built for one channel, so a cell
* period is two readout periods and the frame reads 32 samples. The
* multiplexer inputs of the absent channels sit at VREF. The shared part
* brings the recorder's estimated wire loads, so the absent channels' output
* wires load VREF.

.param frame_channels=1

.include ../cells/gigue_echo.sp
.include host.inc
.include bias_loads.inc

.model seq_logic d_cosim(
+ simulation = "$ROOT/build/logic/sca_seq_cosim_ch1.so"
+ delay      = 300p)                   $ dfrtp_1 clock to Q, tt, light load

XSHARED vdda vddd 0 vref vtest out
+ clk pd rstn trig read test valid busy hold
+ aout0 vref vref vref ib0 ib1 ib2 ib3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ cap rdw0 rdw1 rdw2 rdw3 rst0 rst1 rst2 rst3 trk tst rdo clr gigue_echo_shared

XCH0 vdda 0 vin0 vref vtest clk aout0 ib0 pd
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ cap rdw0 rst0 trk tst rdo clr sca_channel

XLOAD1 vdda 0 ib1 absent_bias_load
XLOAD2 vdda 0 ib2 absent_bias_load
XLOAD3 vdda 0 ib3 absent_bias_load

COUT out 0 5p $ the ADC's input
