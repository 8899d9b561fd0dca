* ============================================================================
* rovsig_quantizer.spice               StrongARM comparator with SR latch
* ============================================================================

.subckt rovsig_quantizer VDD VSS INP INN STRB RST D BS

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
.subckt rovsig_quantizer_inv A Y VDD VSS wn=0.5u wp=1u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ width from the instance
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ width from the instance
.ends rovsig_quantizer_inv

.subckt rovsig_quantizer_nor3 A B C Y VDD VSS wn=0.5u wp=2u
XMNA Y    A VSS  VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ width from the instance
XMNB Y    B VSS  VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ width from the instance
XMNC Y    C VSS  VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ width from the instance
XMPA MID1 A VDD  VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ series stack, width from the instance
XMPB MID2 B MID1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ series stack, width from the instance
XMPC Y    C MID2 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ series stack, width from the instance
.ends rovsig_quantizer_nor3

* ----------------------------------------------------------------------------
* Strobe inverse
* ----------------------------------------------------------------------------
XSTRBB STRB STRBB VDD VSS rovsig_quantizer_inv wn=1u wp=2u  $ drives tail and four reset gates

* ----------------------------------------------------------------------------
* StrongARM, PMOS input
* ----------------------------------------------------------------------------
* UP rises when INP > INN (the pair device on INN conducts more), DOWN otherwise.
XMTAIL TAIL  STRBB VDD  VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ tail, stays in triode
XMINP  XDOWN INP   TAIL VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ input, wide for current at low |Vgs|
XMINN  XUP   INN   TAIL VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ input, wide for current at low |Vgs|
XMPD   DOWN  UP    XDOWN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ cross-coupled, regeneration gm
XMPU   UP    DOWN  XUP  VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ cross-coupled, regeneration gm
XMND   DOWN  UP    VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ cross-coupled, regeneration gm
XMNU   UP    DOWN  VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ cross-coupled, regeneration gm

* Reset holds every internal node low. TAIL is cleared too, since a tail
* left floating between off devices stops the operating point at ss_cold.
XMRT   TAIL  STRBB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset, small to limit load
XMRD   DOWN  STRBB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset, small to limit load
XMRU   UP    STRBB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset, small to limit load
XMRXD  XDOWN STRBB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset, small to limit load
XMRXU  XUP   STRBB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset, small to limit load

XCWTAIL  TAIL  VSS cparasitic c=3f
XCWXDOWN XDOWN VSS cparasitic c=2f
XCWXUP   XUP   VSS cparasitic c=2f
XCWDOWN  DOWN  VSS cparasitic c=3f
XCWUP    UP    VSS cparasitic c=3f

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* NOR latch, so both StrongARM outputs low in reset leave Q unchanged. RST
* clears Q through the third input. Both halves are NOR3 gates, with the
* spare input of QB grounded, to load UP and DOWN equally.
XLQ  DOWN RST QB Q  VDD VSS rovsig_quantizer_nor3 wn=0.5u wp=2u  $ minimum NMOS, PMOS stack of three
XLQB UP   VSS Q  QB VDD VSS rovsig_quantizer_nor3 wn=0.5u wp=2u  $ mirror of XLQ

XCWQ  Q  VSS cparasitic c=2f
XCWQB QB VSS cparasitic c=2f

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
XDUMMY QB QBX VDD VSS rovsig_quantizer_inv wn=0.5u wp=1u  $ matches the load on Q
XDN    Q  DN  VDD VSS rovsig_quantizer_inv wn=0.5u wp=1u  $ light load on the latch
XD     DN D   VDD VSS rovsig_quantizer_inv wn=1u   wp=2u  $ D goes to the DAC select gates
XBS    DN BS  VDD VSS rovsig_quantizer_inv wn=2u   wp=4u  $ 100 fF pad load

XCWDN DN VSS cparasitic c=3f
XCWD  D  VSS cparasitic c=5f

.ends rovsig_quantizer
