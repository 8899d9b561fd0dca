* startup: bias and output common modes after the supply ramp
* ============================================================================
* startup.sp                         Start-up from fast and slow ramps
* ============================================================================
.param vdd=1.2 vcm=0.6 vref=0.6 fclk=2.56e6
.param tper  = {1/fclk}
.param h     = {tper/2}
.param tramp = 1u
.param tclk  = 0

.include ../ip/rovsig_bias.spice
.include ../ip/rovsig_trim.spice
.include ../ip/rovsig_clocks.spice
.include ../ip/rovsig_integ1.spice
.include ../ip/rovsig_ota2.spice
.include ../ip/rovsig_integ2.spice
.include ../ip/rovsig_quantizer.spice
.include ../ip/rovsig.spice

* ----------------------------------------------------------------------------
* Supply ramp, with references that follow it
* ----------------------------------------------------------------------------
VSUP   sup    0      pwl(0 0 {tramp} {vdd})
RSUP   sup    VDD    0.5
VGND   VSS    0      0
VRP    refp_s 0      pwl(0 0 {tramp} {vcm+vref/2})
RRP    refp_s REFP   50
VRN    refn_s 0      pwl(0 0 {tramp} {vcm-vref/2})
RRN    refn_s REFN   50
VCMS   vcm_s  0      pwl(0 0 {tramp} {vcm})
RVCM   vcm_s  VCM    50
RINP   vcm_s  INP    100
RINN   vcm_s  INN    100

* ----------------------------------------------------------------------------
* Clock, reset and trim
* ----------------------------------------------------------------------------
* CLK swings to the supply pin. It runs through the fast ramp, and starts at
* the end of the slow one, as from a clock that waits for the supply, so the
* common-mode loops get no refresh while the slow ramp lasts. Each 2 ns edge
* is cut into ten segments and followed by a corner every 0.5 ns for 20 ns,
* as in the loop bench: without them a step across a CLK fall at tt failed
* with "timestep too small".
VCLKN  clk_n  0      pwl(0 0 0.2n 0.1 0.4n 0.2 0.6n 0.3 0.8n 0.4 1n 0.5 1.2n 0.6 1.4n 0.7
+      1.6n 0.8 1.8n 0.9 2n 1 2.5n 1 3n 1 3.5n 1 4n 1 4.5n 1 5n 1 5.5n 1
+      6n 1 6.5n 1 7n 1 7.5n 1 8n 1 8.5n 1 9n 1 9.5n 1 10n 1 10.5n 1 11n 1
+      11.5n 1 12n 1 12.5n 1 13n 1 13.5n 1 14n 1 14.5n 1 15n 1 15.5n 1
+      16n 1 16.5n 1 17n 1 17.5n 1 18n 1 18.5n 1 19n 1 19.5n 1 20n 1 20.5n 1
+      21n 1 21.5n 1 22n 1 {h} 1 {h+0.2n} 0.9 {h+0.4n} 0.8 {h+0.6n} 0.7
+      {h+0.8n} 0.6 {h+1n} 0.5 {h+1.2n} 0.4 {h+1.4n} 0.3 {h+1.6n} 0.2 {h+1.8n} 0.1
+      {h+2n} 0 {h+2.5n} 0 {h+3n} 0 {h+3.5n} 0 {h+4n} 0 {h+4.5n} 0 {h+5n} 0
+      {h+5.5n} 0 {h+6n} 0 {h+6.5n} 0 {h+7n} 0 {h+7.5n} 0 {h+8n} 0 {h+8.5n} 0
+      {h+9n} 0 {h+9.5n} 0 {h+10n} 0 {h+10.5n} 0 {h+11n} 0 {h+11.5n} 0
+      {h+12n} 0 {h+12.5n} 0 {h+13n} 0 {h+13.5n} 0 {h+14n} 0 {h+14.5n} 0
+      {h+15n} 0 {h+15.5n} 0 {h+16n} 0 {h+16.5n} 0 {h+17n} 0 {h+17.5n} 0
+      {h+18n} 0 {h+18.5n} 0 {h+19n} 0 {h+19.5n} 0 {h+20n} 0 {h+20.5n} 0
+      {h+21n} 0 {h+21.5n} 0 {h+22n} 0 {tper} 0) r=0 td={tclk}
BCLK   clk_s  0      v = v(clk_n)*v(VDD)
RCLK   clk_s  CLK    50
RRES   VDD    RESET_N 1k
RT5    VDD    TRIM5  1k
RT4    VSS    TRIM4  1k
RT3    VSS    TRIM3  1k
RT2    VSS    TRIM2  1k
RT1    VSS    TRIM1  1k
RT0    VSS    TRIM0  1k

XDUT   VDD VSS INP INN REFP REFN VCM CLK RESET_N TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+      BS VG1P VG1N CMC1 VG2P VG2N CMC2 rovsig
CBS    BS     VSS    100f

* ----------------------------------------------------------------------------
* Reference bias
* ----------------------------------------------------------------------------
* A second rovsig_bias on a steady supply is solved by the operating point
* at the start of each transient, and its nodes are the powered values that
* the macro is judged against. The whole macro has no operating point of its
* own, because its switched-capacitor nodes have no DC path. The nodeset
* keeps the reference off the zero-current state of the beta multiplier, and
* startup.py still checks its core current.
VSREF  sup_ref 0      {vdd}
RSREF  sup_ref VDD_REF 0.5
XREF   VDD_REF VSS REF_VBP REF_VBPC REF_VBN REF_VBNC REF_VCMI REF_VOCM rovsig_bias
.nodeset v(ref_vbp)={vdd-0.45} v(xref.cd)=0.3

* Core current: the voltage on XR1 over an rppd of its size
VCAL   cal    0      0.12
XRCAL  cal    VSS    VSS    rppd w=1u l=105u b=0
VRAMP  ramp_end 0    {tramp}
VPER   period 0      {tper}

.save v(vdd) v(clk) v(ramp_end) v(period) v(cal) i(vcal) v(xdut.xbias.cs)
+     v(xdut.vbp) v(xdut.vbn) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vcmi) v(xdut.vocm)
+     v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+     v(xref.cs) v(ref_vbp) v(ref_vbn) v(ref_vbpc) v(ref_vbnc) v(ref_vcmi) v(ref_vocm)

* ----------------------------------------------------------------------------
* Windows
* ----------------------------------------------------------------------------
* startup.py samples each node 20 ns before every rising CLK edge and holds
* it to the reference bias's operating point. Every current in the macro is
* mirrored from the core, and 2 % of a current is 2 mV on a mirror gate at a
* gm/ID of 10. VBPC and VBNC set the headroom of the PMOS sources (about
* 0.2 V) and of the sinks (0.14 to 0.24 V). VCMI is the OTAs' input common
* mode, whose PMOS pairs have some 0.3 V under their tails at 1.08 V. The
* output common modes are held to the reference VOCM, because each device of
* the output stacks has about 65 mV to spare at 1.08 V, and VOCM itself to
* half that window. A reference core current outside 2.5 to 7.5 uA fails
* the run.
*
*   node                  window
*   core current (XR1)    2 %
*   VBP, VBN              2 mV
*   VBPC, VBNC            5 mV
*   VCMI, VOCM            10 mV
*   v1, v2 common modes   20 mV

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Each run pauses two cycles at a time once the ramp has ended, and
* startup.py says from the record so far whether it may stop: every window
* held, or a node flat outside its window and not closing in, which is taken
* as a failed start-up. The tail ends at the latest 12.5 us after the ramp,
* past the 10 us limit and the hold.
*
* Every node has 1 Tohm to ground (rshunt), 1 pA a volt against bias
* currents of microamps. A bias that never starts leaves whole branches
* floating, and without it the slow ramp at ss_cold stopped with "timestep
* too small" where the clock block's reset latch resolves (11.2 us).
.option rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach ramp 1e-6 20e-6
  if $ramp < 2e-6
    set name = fast
    alterparam tclk = 0
  else
    set name = slow
    alterparam tclk = $ramp
  end
  alterparam tramp = $ramp
  reset
  let check = $ramp + 1.6e-6
  let tstop = $ramp + 12.5e-6
  stop when time > $&check
  tran 2n $&tstop 0 5n
  set done = 0
  while $done < 0.5
    delete all
    wrdata {$name}.wrdata v(vdd) v(clk) v(ramp_end) v(cal) i(vcal) v(xdut.xbias.cs) v(xdut.vbp) v(xdut.vbn) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vcmi) v(xdut.vocm) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xref.cs) v(ref_vbp) v(ref_vbn) v(ref_vbpc) v(ref_vbnc) v(ref_vcmi) v(ref_vocm)
    shell rm -f {$name}.verdict
    shell python3 $ROOT/benches/startup.py check $name
    set record = $curplot
    set done = 1
    load {$name}.verdict
    set done = $&finished
    setplot $record
    if $done < 0.5
      let last = time[length(time) - 1]
      let check = last + 2*v(period)[0]
      stop when time > $&check
      resume
      let moved = time[length(time) - 1] - last
      if moved < 1e-12
        echo Error: the $name transient ended at $&last s before startup.py could judge it
        set done = 1
      end
    end
  end
end
.endc
.end
