* Board around the modulator, shared by the loop and test-mode decks. The deck
* sets the codes, the tone (vin_peak is the single-ended peak) and the TEST,
* CLEAR and KICK timing, and includes the modulator's levels: a plain deck
* through modulator_bench.inc, a command deck after its netlist.

* SUPPLY
* Board supply with on-board decoupling and a bond-wire resistance.
vsupply vdd_board 0 {vdd}
cdd_board vdd_board 0 100n
rdd_bond vdd_board vdd 0.5

* REFERENCES AND COMMON MODE
* Buffered board references behind 1 Ohm, decoupled at the board.
vrefp_source vrefp_src 0 1.4
rrefp_out vrefp_src vrefp_board 1
crefp_board vrefp_board 0 100n
rrefp_bond vrefp_board vrefp 0.5
vrefn_source vrefn_src 0 0.4
rrefn_out vrefn_src vrefn_board 1
crefn_board vrefn_board 0 100n
rrefn_bond vrefn_board vrefn 0.5
vcm_source vcm_src 0 0.9
rcm_out vcm_src vcm_board 1
ccm_board vcm_board 0 100n
rcm_bond vcm_board vcm 0.5

* BIAS CURRENT
* 10 uA with 10 MOhm of output resistance, read at the pin by the ammeter.
vbias_rail bias_rail 0 1.8
ibias_source bias_rail ibias_src 10u
rbias_out bias_rail ibias_src 10Meg
vbias_meter ibias_src ibias 0

* CLOCK
* CLK starts high, so the operating point is found in p1 with the comparators
* precharged and the DAC reset. It falls at 10 ns and every 20 ns after.
vclock clk_src 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
rclock clk_src clk 50
cclock clk 0 0.5p

* INPUT TONE
* 50 Ohm a side, with 1 pF of pad and board at each pin.
vinp inp_src 0 sin(0.9 {vin_peak} {tone_hz})
vinn inn_src 0 sin(0.9 {-vin_peak} {tone_hz})
rinp inp_src inp 50
rinn inn_src inn 50
cinp inp 0 1p
cinn inn 0 1p

* LOGIC PINS
* Static codes through 1 kOhm.
vg5 g5_src 0 {code_g5*vdd}
vg4 g4_src 0 {code_g4*vdd}
vg3 g3_src 0 {code_g3*vdd}
vg2 g2_src 0 {code_g2*vdd}
vg1 g1_src 0 {code_g1*vdd}
vg0 g0_src 0 {code_g0*vdd}
rg5 g5_src g5 1k
rg4 g4_src g4 1k
rg3 g3_src g3 1k
rg2 g2_src g2 1k
rg1 g1_src g1 1k
rg0 g0_src g0 1k
vc3 c3_src 0 {code_c3*vdd}
vc2 c2_src 0 {code_c2*vdd}
vc1 c1_src 0 {code_c1*vdd}
vc0 c0_src 0 {code_c0*vdd}
rc3 c3_src c2_3 1k
rc2 c2_src c2_2 1k
rc1 c1_src c2_1 1k
rc0 c0_src c2_0 1k
va5 a5_src 0 {code_a5*vdd}
va4 a4_src 0 {code_a4*vdd}
va3 a3_src 0 {code_a3*vdd}
va2 a2_src 0 {code_a2*vdd}
va1 a1_src 0 {code_a1*vdd}
va0 a0_src 0 {code_a0*vdd}
ra5 a5_src a2_5 1k
ra4 a4_src a2_4 1k
ra3 a3_src a2_3 1k
ra2 a2_src a2_2 1k
ra1 a1_src a2_1 1k
ra0 a0_src a2_0 1k

* TEST, CLEAR AND KICK
* Each pulse has 100 ps edges; a pulse set past the end of the run never comes.
vtest test_src 0 {test_level*vdd}
rtest test_src test 1k
vclear clear_src 0 pwl(0 0 {clear_on} 0 {clear_on+100p} {vdd} {clear_off} {vdd} {clear_off+100p} 0)
rclear clear_src clear 1k
vkick kick_src 0 pwl(0 0 {kick_on} 0 {kick_on+100p} {vdd} {kick_off} {vdd} {kick_off+100p} 0)
rkick kick_src kick 1k

* OUTPUTS
* D pins carry the calibrator inputs and their routing.
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f

* START FROM THE COMMON MODE
* The switched-capacitor CMFB has no DC path, so the operating point would
* leave the OTA outputs near the supply and the CMFB lines near ground, and
* the first tens of clocks would be common-mode start-up. The outputs start
* at vcm and each CMFB line near the bias that holds them there (vbn, 0.67
* to 0.73 V over the corners). The first integrator runs as its flat
* extracted netlist, where the CMFB line is xota_cmfb. Inner names are mapped
* onto an extraction only for cells placed in the deck itself, not for one
* inside the modulator, so the flat name is written here. A missing node is
* only a warning in ngspice, so check the run log after renaming anything.
.ic v(xmodulator.x1p)=0.9 v(xmodulator.x1n)=0.9 v(xmodulator.x2p)=0.9 v(xmodulator.x2n)=0.9
+ v(xmodulator.xfe.xota_cmfb)=0.7 v(xmodulator.xbe.xota.cmfb)=0.7

xmodulator vdd 0 clk inp inn vrefp vrefn vcm ibias g5 g4 g3 g2 g1 g0 c2_3 c2_2 c2_1 c2_0
+ a2_5 a2_4 a2_3 a2_2 a2_1 a2_0 test kick clear d3 d2 d1 d0 modulator
