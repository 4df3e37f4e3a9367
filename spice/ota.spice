.subckt ota inp inn outp outn vcm p1 p2 vbn vbnc vbp vbpc vdd vss scale=1 hold=20 pair=200 tail=97 steer=16.5
* Sizes are those of the first integrator (scale = 1). The second integrator
* takes scale = 0.45, every width and capacitor in proportion, for less than
* half the current and gm against its lighter load. hold is the side of each
* hold capacitor in um, pair the width of each input device in um, tail
* counts bias units in the tail and steer counts the CMFB-steered sink units
* (4/0.5 um each). Currents below are at scale = 1 and the typical corner.
* In p1 the flying CMFB caps and the hold capacitors sit on the outputs, and
* in p2 the flying caps are recharged.

* INPUT PAIR
* about 605 uA each. A wider pair raises gm/Id towards weak inversion: on
* the extracted first integrator at ss_hot, 160 um in place of 80 took the
* error left at the end of p2 from 0.82 to 0.66 % for about 130 fF more gate
* on a summing node of about 2.1 pF, and 200 um keeps that width per uA at
* this cell's current. L = 0.3 keeps their output conductance off the
* folding node.
xm_inp fold_a inp tail vss sky130_fd_pr__nfet_01v8_lvt w={pair*scale} l=0.3 ad={0.29*pair*scale} as={0.29*pair*scale} pd={(2*pair+0.6)*scale} ps={(2*pair+0.6)*scale}
xm_inn fold_b inn tail vss sky130_fd_pr__nfet_01v8_lvt w={pair*scale} l=0.3 ad={0.29*pair*scale} as={0.29*pair*scale} pd={(2*pair+0.6)*scale} ps={(2*pair+0.6)*scale}
* 1210 uA, 97 bias units of 12.5 uA (8 um each). The sources leave the
* cascodes 12 units, not 18: the units moved into the pair buy gm at no cost
* in power, which the first integrator's settling at ss_hot needs.
xm_tail tail vbn vss vss sky130_fd_pr__nfet_01v8 w={8*tail*scale} l=1 ad={2.32*tail*scale} as={2.32*tail*scale} pd={(16*tail+1)*scale} ps={(16*tail+1)*scale}

* PMOS SOURCES AND CASCODES
* 756 uA each, 60.5 bias units of 16 um; L = 1 for output resistance at
* 0.25 V of drop. Each is two devices, because the kit's models stop at
* about 1000 um.
xm_top_a1 fold_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w={484*scale} l=1 ad={140.4*scale} as={140.4*scale} pd={968.6*scale} ps={968.6*scale}
xm_top_a2 fold_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w={484*scale} l=1 ad={140.4*scale} as={140.4*scale} pd={968.6*scale} ps={968.6*scale}
xm_top_b1 fold_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w={484*scale} l=1 ad={140.4*scale} as={140.4*scale} pd={968.6*scale} ps={968.6*scale}
xm_top_b2 fold_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w={484*scale} l=1 ad={140.4*scale} as={140.4*scale} pd={968.6*scale} ps={968.6*scale}
* 60.5 - 48.5 = 12 units, about 150 uA; the folding node is the
* non-dominant pole, so no longer than the gain needs
xm_pc_a outn vbpc fold_a vdd sky130_fd_pr__pfet_01v8 w={99*scale} l=0.5 ad={28.7*scale} as={28.7*scale} pd={198.6*scale} ps={198.6*scale}
xm_pc_b outp vbpc fold_b vdd sky130_fd_pr__pfet_01v8 w={99*scale} l=0.5 ad={28.7*scale} as={28.7*scale} pd={198.6*scale} ps={198.6*scale}

* NMOS CASCODES AND SINKS
xm_nc_a outn vbnc sink_a vss sky130_fd_pr__nfet_01v8 w={62*scale} l=0.35 ad={18*scale} as={18*scale} pd={124.6*scale} ps={124.6*scale}
xm_nc_b outp vbnc sink_b vss sky130_fd_pr__nfet_01v8 w={62*scale} l=0.35 ad={18*scale} as={18*scale} pd={124.6*scale} ps={124.6*scale}
* The whole cascode current flows in sinks on the CMFB line, none fixed on
* vbn. The tail current moves with the summing nodes' common mode between
* the phases, and the sense caps can step cmfb to follow it only if they are
* large against the sink gates. A 4/0.5 um unit gives an 8/1 unit's gm for a
* quarter of its gate. It carries less than an 8/1 unit at cmfb = vbn, so 16.5
* units (the PMOS source less half the tail, about 150 uA) put x1 near vcm.
xm_cm_a sink_a cmfb vss vss sky130_fd_pr__nfet_01v8 w={4*steer*scale} l=0.5 ad={1.16*steer*scale} as={1.16*steer*scale} pd={(8*steer+0.6)*scale} ps={(8*steer+0.6)*scale}
xm_cm_b sink_b cmfb vss vss sky130_fd_pr__nfet_01v8 w={4*steer*scale} l=0.5 ad={1.16*steer*scale} as={1.16*steer*scale} pd={(8*steer+0.6)*scale} ps={(8*steer+0.6)*scale}

* LOCAL CLOCK COMPLEMENTS
xm_i1n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_i1p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_i2n p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_i2p p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCHED-CAPACITOR CMFB
* The output common mode settles where each sense cap holds vcm - vbn.
* The sense caps (about 56 fF) load the outputs in p2 as well, so they are
* half the flying caps (about 110 fF): with both at 100 fF the common-mode
* loop settled in 4.7 clocks against a limit of 20, and the first
* integrator's p2 has no time to spare.
xc_sense_p outp cmfb sky130_fd_pr__cap_mim_m3_1 w={5.14*sqrt(scale)} l={5.14*sqrt(scale)}
xc_sense_n outn cmfb sky130_fd_pr__cap_mim_m3_1 w={5.14*sqrt(scale)} l={5.14*sqrt(scale)}
xc_fly_p fly_p_o fly_p_c sky130_fd_pr__cap_mim_m3_1 w={7.26*sqrt(scale)} l={7.26*sqrt(scale)}
xc_fly_n fly_n_o fly_n_c sky130_fd_pr__cap_mim_m3_1 w={7.26*sqrt(scale)} l={7.26*sqrt(scale)}
* Their bottom-plate loads are estimated where the OTA stays a schematic
* (integrator_be), because the first integrator's OTA is drawn and extracted.
* flying caps across the outputs and the control line in p1
xm_fpo_n outp p1 fly_p_o vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_fpo_p outp p1b fly_p_o vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fno_n outn p1 fly_n_o vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_fno_p outn p1b fly_n_o vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fpc cmfb p1 fly_p_c vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_fnc cmfb p1 fly_n_c vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* and recharged between vcm and vbn in p2
xm_rpo_n vcm p2 fly_p_o vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_rpo_p vcm p2b fly_p_o vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rno_n vcm p2 fly_n_o vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_rno_p vcm p2b fly_n_o vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rpc vbn p2 fly_p_c vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_rnc vbn p2 fly_n_c vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* HOLD-PHASE COMPENSATION
* In the holding phase the feedback factor is near 0.85 and the load light, so
* the loop would cross over close to the folding pole. These caps load the
* outputs in p1 only and keep the last held voltage while disconnected. Their
* bottom plates are on vss, so they need no separate parasitic estimate.
xc_hold_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w={hold} l={hold}
xc_hold_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w={hold} l={hold}
xm_hp_n outp p1 hold_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_hp_p outp p1b hold_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_hn_n outn p1 hold_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_hn_p outn p1b hold_n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends ota
