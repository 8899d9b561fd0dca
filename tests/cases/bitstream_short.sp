* Bitstream decoder case: eight bits, RESET_N released in CLK low
* ============================================================================
* bitstream_short.sp                 Writes bitstream_short.wrdata for tests
* ============================================================================
* tests/test_bitstream.py runs it in a scratch folder: ngspice -b bitstream_short.sp
* Bits 1 to 8 are 1 1 0 1 0 0 1 1. The first strobe is at 3 T + 1 ns, and a
* 4 mA load is dropped 5 ns before it, so the mean power after the strobe is
* 1.2^2 * 2400 / 2400.5^2 W.

.param vdd=1.2 t=390.625n edge=2n
.param release={t + 1n + 0.75*t}
.param strobe={3*t + 1n}
.param delay=20n

* Supply and load
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 0.5
rload   vdd 0 2400
iextra  vdd 0 pwl(0 4m {strobe - 5n} 4m {strobe - 4n} 0)

* Clock and reset
vclk   clk 0 pulse(0 {vdd} 0 {edge} {edge} {t/2 - edge} {t})
vreset reset_n 0 pwl(0 0 {release - 1n} 0 {release + 1n} {vdd})

* Bits, each moving 20 ns after its strobe
vbs bs 0 pwl(0 0
+ {strobe + 0*t + delay - 1n} 0     {strobe + 0*t + delay + 1n} {vdd}
+ {strobe + 2*t + delay - 1n} {vdd} {strobe + 2*t + delay + 1n} 0
+ {strobe + 3*t + delay - 1n} 0     {strobe + 3*t + delay + 1n} {vdd}
+ {strobe + 4*t + delay - 1n} {vdd} {strobe + 4*t + delay + 1n} 0
+ {strobe + 6*t + delay - 1n} 0     {strobe + 6*t + delay + 1n} {vdd})

.save v(clk) v(reset_n) v(bs) v(vdd) i(vsupply)
.tran 10n {strobe + 8.5*t}

.control
set wr_singlescale
set wr_vecnames
run
wrdata bitstream_short.wrdata v(clk) v(reset_n) v(bs) v(vdd) i(vsupply)
quit
.endc
.end
