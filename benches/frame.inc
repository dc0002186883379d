* ---------------------------------------------------------------------------
* frame.inc    the whole recorder under the host's signals
* ---------------------------------------------------------------------------

.param frame_channels=4

.include ../cells/gigue_echo.sp
.include host.inc

.model seq_logic d_cosim(
+ simulation = "$ROOT/build/logic/sca_seq_cosim.so"
+ delay      = 300p)                   $ dfrtp_1 clock to Q, tt, light load

XREC vdda vddd 0 vin0 vin1 vin2 vin3 vref vtest out clk pd rstn trig read test valid busy hold gigue_echo
COUT out 0 5p $ the ADC's input
