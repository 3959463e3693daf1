* ERIPA amplitude detector, top level

.subckt eripa inp inn pd out vdd vss

* BLOCKS
Xbias pd nbias ncas pbias pcas bias_ok vdd vss eripa_bias
Xota inp inn ip in pd nbias ncas pbias pcas vdd vss eripa_ota
Xrect ip in irect pol pd nbias ncas pbias pcas vdd vss eripa_rect
Xhold irect pol vc1 vc2 lost out pd bias_ok nbias ncas pbias pcas vdd vss eripa_hold
Xctrl inp inn vc1 vc2 lost pd nbias ncas pbias pcas vdd vss eripa_ctrl

* WIRE LOADS BETWEEN BLOCKS
* Estimates for routes of 100 to 300 um on metal 2 and 3 at about 0.1 fF/um,
* kept while only the blocks are drawn: extraction of a block covers its own wiring and
* not the routes between blocks.
Cw_inp inp vss 20f
Cw_inn inn vss 20f
Cw_ip ip vss 15f
Cw_in in vss 15f
Cw_irect irect vss 20f
Cw_pol pol vss 10f
Cw_vc1 vc1 vss 15f
Cw_vc2 vc2 vss 15f
Cw_lost lost vss 10f
Cw_nbias nbias vss 30f
Cw_ncas ncas vss 30f
Cw_pbias pbias vss 30f
Cw_pcas pcas vss 30f
Cw_bias_ok bias_ok vss 10f
Cw_pd pd vss 30f
Cw_out out vss 10f

.ends
