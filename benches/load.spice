* ==========================================================================
* load.spice  mixer gate load on outp and outn
* ==========================================================================

* one sg13_lv_nmos gate per side plus wire
XMLp   0      outp   0  0  sg13_lv_nmos w=40u l=0.13u ng=8
XMLn   0      outn   0  0  sg13_lv_nmos w=40u l=0.13u ng=8
CLp    outp   0      20f
CLn    outn   0      20f
