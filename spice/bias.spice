.subckt bias ibias vbn vbnc vbp vbpc vdd vss
* The pin current sets an internal reference (ref_g). Every output line is
* rebuilt from it in a 20 or 40 uA branch, because the OTA gates load these
* lines with tens of pF and a 10 uA diode recovers too slowly from the kicks
* of the switched outputs. The chain runs one way, so there is no loop.

* PIN REFERENCE
* 10 uA unit, W/L = 8/1 at about 0.12 V overdrive, like every NMOS mirror it feeds
xmn_ref ref_s ref_g vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_refc ibias vbnc ref_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate line to the pin node; it carries no DC current
xr_ref ibias ref_g vss sky130_fd_pr__res_high_po_0p35 l=2

* VBP, 50 UA
* The sink is not cascoded so that vbp does not wait for vbnc at power-up.
* It is 1.25 units, so every OTA line runs 25 % above the unit density: the
* first integrator needed it to settle within p2 at the slow corners.
xmn_p vbp_d ref_g vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp_p vbp_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
xmp_pc vbp_d vbpc vbp_s vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58
xr_p vbp_d vbp vss sky130_fd_pr__res_high_po_0p35 l=2

* VBPC, 20 UA
* weak diode, so vbpc sits about two overdrives below the vbp diode
xmn_pc vbpc ref_g vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp_pcd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* VBNC, 25 UA
xmp_nc vbnc_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp_ncc vbnc vbpc vbnc_s vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn_ncd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* VBN, 50 UA
xmp_n vbn_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
xmp_nc2 vbn_d vbpc vbn_s vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn_n vbn_m vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn_nc vbn_d vbnc vbn_m vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58
xr_n vbn_d vbn vss sky130_fd_pr__res_high_po_0p35 l=2

.ends bias
