* ---------------------------------------------------------------------------
* host.inc    supplies and host signals of a frame
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

VDDA  vdda   0 {vdd}
VDDD  vddd   0 {vddd}
VREFS vrefs  0 0.65
RREF  vrefs  vref 50
VTSTS vtests 0 {vtest_level}
RTST  vtests vtest 50

* ---------------------------------------------------------------------------
* Host signals, 50 ohm and 200 ps edges
* ---------------------------------------------------------------------------

VRSTN rstns 0 pwl(0 0 113n 0 113.2n {vddd})
VPD   pds   0 pwl(0 {vddd} {t_wake} {vddd} {t_wake+0.2n} 0)
VTRIG trigs 0 pwl(0 0 {t_trig} 0 {t_trig+0.2n} {vddd} {t_trig+200n} {vddd} {t_trig+200.2n} 0)
VREAD reads 0 pwl(0 0 {t_read} 0 {t_read+0.2n} {vddd} {t_read+700n} {vddd} {t_read+700.2n} 0)
VTEST tests 0 {test_mode*vddd}
RRSTN rstns rstn 50
RPD   pds   pd   50
RTRIG trigs trig 50
RREAD reads read 50
RTEST tests test 50

* capture clock for n_fast periods, then after t_pause the readout clock at
* duty, summed in series. The readout clock's 2 ns edges cost fewer time
* points than 0.5 ns ones and sit far from every sampling edge.
.param t_slow={n_fast*period_fast + t_pause}
VCKF  ckf 0   pulse(0 {vddd} 0 0.5n 0.5n {period_fast/2-0.5n} {period_fast} {n_fast})
VCKS  cks ckf pulse(0 {vddd} {t_slow} 2n 2n {duty*period_slow-2n} {period_slow})
RCK   cks clk 50

* READ rises one readout period after the clock change, just before the
* second rising edge of the readout clock, which samples it, and is held for
* 700 ns, more than one readout period plus 100 ns. OUT has then settled
* from S4's closing at the end of capture, so a frame with a longer hold
* matches this one up to its READ. The third edge detects READ and the
* fourth starts the readout. The ADC reads the first sample 20 ns after the
* sixth and then one every two periods, 32 a channel, so a frame that reads
* every sample ends just after the last of them.
.param t_read={t_slow + period_slow - 37n}
.csparam t_last_read={t_slow + (3 + 64*frame_channels)*period_slow + 100n}

* Sparse, not KLU: KLU needs several times the Newton iterations here and
* lets held storage nodes drift. Device bypass stays off, because it moved
* the replayed samples by up to 0.87 mV. The low pivot threshold lets the
* ordering follow the matrix's structure, since at ss_cold the default one
* tripled the fill-in and doubled the whole recorder's run time. The analog
* truncation tolerance is kept at its usual 7 with the XSPICE bridges
* present. Every edge of a source or a bridge is a breakpoint, so no
* switching event is stepped over.
.option sparse xtrtol=7 bypass=0 pivrel=1e-6
