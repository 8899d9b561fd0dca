rovsig quantizer and clocks bench
* ============================================================================
* quantizer.sp                         Strobe, hold, select and phase timing
* ============================================================================
.param vdd=1.2 vcm=0.6 vref=0.6 fclk=2.56e6
.param period={1/fclk} vin={0.5m}

.include ../ip/rovsig_clocks.spice
.include ../ip/rovsig_quantizer.spice

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------
VSUP  vdd_src 0 {vdd}
RSUP  vdd_src vdd 0.5

* CLK rises at period/2 (50 % point), so phase 2 comes first
VCLK  clk_src 0 PULSE(0 {vdd} {period/2-1n} 2n 2n {period/2-2n} {period})
RCLK  clk_src clk 50

* RESET_N rises inside phase 2, so the CLK rise that follows must not strobe
VRSTN rstn_src 0 PWL(0 0 {period/4} 0 {period/4+2n} {vdd})
RRSTN rstn_src reset_n 50

* Switch bias for the gate loads
VCML  vcml_src 0 {vcm}
RCML  vcml_src vcml 50

* ----------------------------------------------------------------------------
* Quantizer input
* ----------------------------------------------------------------------------
* 1 mV differential at VOCM, positive for strobe 1, negative for strobe 2,
* positive for strobe 3. The sign changes 50 ns into each phase 2.
VINP inp_src 0 PWL(0 {vdd/2+vin} {2*period+50n} {vdd/2+vin} {2*period+52n} {vdd/2-vin}
+                  {3*period+50n} {vdd/2-vin} {3*period+52n} {vdd/2+vin})
VINN inn_src 0 PWL(0 {vdd/2-vin} {2*period+50n} {vdd/2-vin} {2*period+52n} {vdd/2+vin}
+                  {3*period+50n} {vdd/2+vin} {3*period+52n} {vdd/2-vin})
RINP inp_src inp 2k
RINN inn_src inn 2k

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
XCLOCKS vdd 0 clk reset_n d p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb strb rst rstb rovsig_clocks
XQUANT  vdd 0 inp inn strb rst d bs rovsig_quantizer

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
.subckt gates_n20 G S
XM1 S G S 0 sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends gates_n20

.subckt gates_p20 G S VDD
XM1 S G S VDD sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends gates_p20

* transmission gates, 100 um of gate a phase line
XLP1A   p1   vcml gates_n20
XLP1B   p1   vcml gates_n20
XLP1C   p1   vcml gates_n20
XLP1D   p1   vcml gates_n20
XLP1E   p1   vcml gates_n20
XLP1BA  p1b  vcml vdd gates_p20
XLP1BB  p1b  vcml vdd gates_p20
XLP1BC  p1b  vcml vdd gates_p20
XLP1BD  p1b  vcml vdd gates_p20
XLP1BE  p1b  vcml vdd gates_p20
XLP1DA  p1d  vcml gates_n20
XLP1DB  p1d  vcml gates_n20
XLP1DC  p1d  vcml gates_n20
XLP1DD  p1d  vcml gates_n20
XLP1DE  p1d  vcml gates_n20
XLP1DBA p1db vcml vdd gates_p20
XLP1DBB p1db vcml vdd gates_p20
XLP1DBC p1db vcml vdd gates_p20
XLP1DBD p1db vcml vdd gates_p20
XLP1DBE p1db vcml vdd gates_p20
XLP2A   p2   vcml gates_n20
XLP2B   p2   vcml gates_n20
XLP2C   p2   vcml gates_n20
XLP2D   p2   vcml gates_n20
XLP2E   p2   vcml gates_n20
XLP2BA  p2b  vcml vdd gates_p20
XLP2BB  p2b  vcml vdd gates_p20
XLP2BC  p2b  vcml vdd gates_p20
XLP2BD  p2b  vcml vdd gates_p20
XLP2BE  p2b  vcml vdd gates_p20
XLP2DA  p2d  vcml gates_n20
XLP2DB  p2d  vcml gates_n20
XLP2DC  p2d  vcml gates_n20
XLP2DD  p2d  vcml gates_n20
XLP2DE  p2d  vcml gates_n20
XLP2DBA p2db vcml vdd gates_p20
XLP2DBB p2db vcml vdd gates_p20
XLP2DBC p2db vcml vdd gates_p20
XLP2DBD p2db vcml vdd gates_p20
XLP2DBE p2db vcml vdd gates_p20

* DAC and reset switches, 40 um of gate a line
XLSPA   selp  vcml gates_n20
XLSPB   selp  vcml gates_n20
XLSPBA  selpb vcml vdd gates_p20
XLSPBB  selpb vcml vdd gates_p20
XLSNA   seln  vcml gates_n20
XLSNB   seln  vcml gates_n20
XLSNBA  selnb vcml vdd gates_p20
XLSNBB  selnb vcml vdd gates_p20
XLRA    rst   vcml gates_n20
XLRB    rst   vcml gates_n20
XLRBA   rstb  vcml vdd gates_p20
XLRBB   rstb  vcml vdd gates_p20

* routing to the switch arrays
XWP1   p1    0 cparasitic c=20f
XWP1B  p1b   0 cparasitic c=20f
XWP1D  p1d   0 cparasitic c=20f
XWP1DB p1db  0 cparasitic c=20f
XWP2   p2    0 cparasitic c=20f
XWP2B  p2b   0 cparasitic c=20f
XWP2D  p2d   0 cparasitic c=20f
XWP2DB p2db  0 cparasitic c=20f
XWSP   selp  0 cparasitic c=10f
XWSPB  selpb 0 cparasitic c=10f
XWSN   seln  0 cparasitic c=10f
XWSNB  selnb 0 cparasitic c=10f
XWR    rst   0 cparasitic c=10f
XWRB   rstb  0 cparasitic c=10f
XWIP   inp   0 cparasitic c=5f
XWIN   inn   0 cparasitic c=5f

* pad
XWBS   bs    0 cparasitic c=100f

.tran 0.1n {3.5*period+60n}
.save v(clk) v(reset_n) v(d) v(strb) v(rst) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
+     v(selp) v(selpb) v(seln) v(selnb) v(bs)

* ----------------------------------------------------------------------------
* Reset release
* ----------------------------------------------------------------------------
* RST must fall at the CLK fall at one period, the first strobe must be the
* CLK rise half a period later, and D must stay low until then.
.meas tran t_rst_fall  WHEN v(rst)={vdd/2} FALL=1
.meas tran t_strb_rise WHEN v(strb)={vdd/2} RISE=1
.meas tran d_reset_max MAX v(d) FROM=0 TO={1.5*period}
.meas tran rst_release_ns param='(t_rst_fall-period)*1e9'
.meas tran rst_release_ok param='(t_rst_fall > period) && (t_rst_fall < period+10n) && (t_strb_rise > 1.5*period) && (t_strb_rise < 1.5*period+20n) && (d_reset_max < vdd/2) ? 1 : 0'

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
.meas tran t_dec1 TRIG v(strb) VAL={vdd/2} RISE=1 TARG v(d) VAL={vdd/2} RISE=1
.meas tran t_dec2 TRIG v(strb) VAL={vdd/2} RISE=2 TARG v(d) VAL={vdd/2} FALL=1
.meas tran t_dec3 TRIG v(strb) VAL={vdd/2} RISE=3 TARG v(d) VAL={vdd/2} RISE=2
.meas tran decision_ns param='max(max(t_dec1, t_dec2), t_dec3)*1e9'

* D through the phase 2 after strobes 1 (high) and 2 (low)
.meas tran d_high_min MIN v(d) FROM={2*period} TO={2.5*period}
.meas tran d_low_max  MAX v(d) FROM={3*period} TO={3.5*period}
.meas tran d_droop_mv param='max(vdd-d_high_min, d_low_max)*1e3'
.meas tran d_held     param='d_droop_mv < 100*vdd ? 1 : 0'

* ----------------------------------------------------------------------------
* DAC selects
* ----------------------------------------------------------------------------
.meas tran t_seln_on  WHEN v(seln)={vdd/2} RISE=1
.meas tran t_selp_on  WHEN v(selp)={vdd/2} RISE=1
.meas tran sel_seen   param='(t_seln_on < 1.5*period) && (t_selp_on > 2*period) ? 1 : 0'

* ----------------------------------------------------------------------------
* Phase timing
* ----------------------------------------------------------------------------
* Phase 2 to phase 1 at the CLK rise at 1.5 periods. SELN is the select that
* was on (D = 0 out of reset).
.param td21={1.5*period-5n} td12={2*period-5n}
.meas tran t21_p2d   WHEN v(p2d)={vdd/2}   FALL=1 TD={td21}
.meas tran t21_p2db  WHEN v(p2db)={vdd/2}  RISE=1 TD={td21}
.meas tran t21_seln  WHEN v(seln)={vdd/2}  FALL=1 TD={td21}
.meas tran t21_selnb WHEN v(selnb)={vdd/2} RISE=1 TD={td21}
.meas tran t21_p2    WHEN v(p2)={vdd/2}    FALL=1 TD={td21}
.meas tran t21_p1    WHEN v(p1)={vdd/2}    RISE=1 TD={td21}
.meas tran t21_p1b   WHEN v(p1b)={vdd/2}   FALL=1 TD={td21}
.meas tran gap21_ns  param='(min(t21_p1, t21_p1b) - max(max(t21_p2d, t21_p2db), max(t21_seln, t21_selnb)))*1e9'

* Phase 1 to phase 2 at the CLK fall at 2 periods
.meas tran t12_p1d   WHEN v(p1d)={vdd/2}   FALL=1 TD={td12}
.meas tran t12_p1db  WHEN v(p1db)={vdd/2}  RISE=1 TD={td12}
.meas tran t12_p1    WHEN v(p1)={vdd/2}    FALL=1 TD={td12}
.meas tran t12_p2    WHEN v(p2)={vdd/2}    RISE=1 TD={td12}
.meas tran t12_p2b   WHEN v(p2b)={vdd/2}   FALL=1 TD={td12}
.meas tran gap12_ns  param='(min(t12_p2, t12_p2b) - max(t12_p1d, t12_p1db))*1e9'
.meas tran gap_min_ns param='min(gap21_ns, gap12_ns)'
.meas tran gap_max_ns param='max(gap21_ns, gap12_ns)'

* P1 and P2 open before P1D and P2D
.meas tran lead_p1_ns  param='(t12_p1d - t12_p1)*1e9'
.meas tran lead_p2_ns  param='(t21_p2d - t21_p2)*1e9'
.meas tran lead_min_ns param='min(lead_p1_ns, lead_p2_ns)'
.meas tran lead_max_ns param='max(lead_p1_ns, lead_p2_ns)'

* Phase 2 from 2 to 2.5 periods
.meas tran w_p2  TRIG v(p2) VAL={vdd/2}  RISE=1 TD={td12} TARG v(p2) VAL={vdd/2}  FALL=1 TD={td12}
.meas tran w_p2d TRIG v(p2d) VAL={vdd/2} RISE=1 TD={td12} TARG v(p2d) VAL={vdd/2} FALL=1 TD={td12}
.meas tran p2_width_ns param='min(w_p2, w_p2d)*1e9'

* Phase line edges, 10 to 90 %
.meas tran edge_p1  TRIG v(p1) VAL={0.1*vdd}  RISE=1 TD={td21} TARG v(p1) VAL={0.9*vdd}  RISE=1 TD={td21}
.meas tran edge_p1b TRIG v(p1b) VAL={0.9*vdd} FALL=1 TD={td21} TARG v(p1b) VAL={0.1*vdd} FALL=1 TD={td21}
.meas tran edge_sel TRIG v(selp) VAL={0.1*vdd} RISE=1 TARG v(selp) VAL={0.9*vdd} RISE=1
.meas tran edge_max_ns param='max(max(edge_p1, edge_p1b), edge_sel)*1e9'

* ----------------------------------------------------------------------------
* Select overlap
* ----------------------------------------------------------------------------
* Worked out after the run. A behavioural source inside the circuit, which a
* par() measure would add, stops the operating point at ss_cold.
.csparam vhalf={vdd/2}
.control
run
let both = (v(selp) gt vhalf) and (v(seln) gt vhalf)
meas tran overlap_s integ both
let overlap_ns = overlap_s*1e9
print overlap_ns
quit
.endc

.end
