* Mixer core capacitances for the model

* supply
vsup vdd 0 {vdd}

* parked drive: clocks low, so every NAND3 output is high and every switch off
vclk clk 0 0
vclkb clkb 0 0
vr0 r0 0 {vdd}
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
vr4 r4 0 {vdd}
vr5 r5 0 {vdd}
vr6 r6 0 {vdd}
vr7 r7 0 {vdd}

xmx rf r0 r1 r2 r3 r4 r5 r6 r7 clk clkb bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd 0 mixer_core

* rf and bb at the LNA's bb level, rf from 50 ohm and bb through 460 ohm
vrf erf 0 dc @BB_DC@ ac 1
rrf erf rf 50
vbb0 ebb0 0 dc @BB_DC@ ac 0
rb0 ebb0 bb0 460
vbb ebb 0 dc @BB_DC@
rb1 ebb bb1 460
rb2 ebb bb2 460
rb3 ebb bb3 460
rb4 ebb bb4 460
rb5 ebb bb5 460
rb6 ebb bb6 460
rb7 ebb bb7 460

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* rf pin at the LO
ac lin 1 1g 1g
wrdata core_rf.txt v(rf) i(vrf)

* one bank node across the baseband
alter @vrf[acmag] = 0
alter @vbb0[acmag] = 1
ac lin 3 5meg 15meg
wrdata core_bb.txt v(bb0) i(vbb0)
.endc
