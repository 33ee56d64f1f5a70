* Off-core match, load coils and package

* Package
* Extraction gives no inductance, so the bonds are bench elements here. The bonds are lossless,
* which is the pessimistic case for the RF stage's stability.
.subckt package rf_in_pin rf_load_pin supply ground rf_in rf_load vdd vss vss_rf

* bond wires, 1 nH a signal or supply bond and 0.5 nH a ground bond
lbond_in rf_in_pin rf_in 1n
lbond_load rf_load_pin rf_load 1n
lbond_vdd supply vdd 1n
lbond_vss vss ground 0.5n
lbond_vss_rf vss_rf ground 0.5n

* pad estimates
* The rf_in pad is shielded to the stage's own ground and the rf_load pad to the macro's. A pad
* on the other ground couples the ports through that ground's bond and costs the stability.
cpad_in rf_in vss_rf 0.15p
cpad_load rf_load vss 0.15p
.ends package

* Board and package around the macro
* rf_in, rf_load, vdd, vss and vss_rf are the die's pads. coil is the board end of the load
* coil, kept apart from supply so that a bench can read the coil current.
.subckt offcore port coil supply ground rf_in rf_load vdd vss vss_rf lm=11.5n ld=15.5n

* series match coil, Q of 8 at 2.45 GHz
lm port lm_mid {lm}
rlm lm_mid rf_in_pin {6.2832 * 2.45e9 * lm / 8}

* load coil, Q of 8 at 2.45 GHz
ld coil ld_mid {ld}
rld ld_mid rf_load_pin {6.2832 * 2.45e9 * ld / 8}

xpackage rf_in_pin rf_load_pin supply ground rf_in rf_load vdd vss vss_rf package
.ends offcore

* On-die path between the two grounds
* rf_fet's M1 and M2 sit in a p-well isolated by a deep n-well (layout/rf_fet.tcl), so vss_rf
* and vss meet on the die only through what that well leaves: the p-well to deep n-well
* junction from vss_rf to the deep n-well, whose n-well ring rf_stage ties to vdd, and the deep
* n-well to substrate junction in series with the substrate's resistance to vss's taps. No
* resistive path joins the two grounds. The junctions are the kit's own diodes, so their
* capacitance follows the process corner and the reverse bias of vdd, on the drawn areas:
* the isolated p-well inside the n-well ring, 7.29 x 14.74 um (107.45 um2, 44.06 um of edge
* against the ring), 37 fF at tt and 1.8 V (45 fF at ss, 29 fF at ff), and the whole footprint
* of the n-well ring over the substrate, 10.15 x 17.6 um (178.64 um2, 55.5 um of edge), 40 fF
* at tt (48 fF at ss, 33 fF at ff). The kit gives no substrate resistivity, so the substrate
* resistance from under the deep n-well to vss's taps is taken at two estimates, which
* estimate selects (0 the low, 1 the high):
*   low, 60 ohm: 1 ohm cm, the low end for a lightly doped p-type wafer, with vss's substrate
*     taps ringing the n-well ring 1 um outside it along its 55.5 um of edge, the current
*     flowing in the top 3 um: rho d / (P t) = 0.01 * 1e-6 / (55.5e-6 * 3e-6) = 60 ohm.
*   high, 6.7 kOhm: 20 ohm cm, the high end, with no vss tap near the well, so that the current
*     spreads from the 178.64 um2 footprint (a disc of 7.5 um radius) into the bulk:
*     rho / (4 a) = 0.2 / (4 * 7.5e-6) = 6.7 kOhm.
* The wells' own spreading resistance, which would damp the path, is left out. rf_fet's
* extraction carries Magic's own well capacitance too (15 fF from the deep n-well to vss, 23 fF
* to the substrate, which signoff ties to the bench's ground), so the benches count the wells
* about twice. In rf_stab at ss_hot, 0.01 ohm and 6.7 kOhm of substrate gave a mu within 0.002.
* A bench element only: LVS refuses ideal elements in a cell's schematic. The benches place it
* on the die's pads with estimate={ground_estimate}, so that a run can set ground_estimate.
.param ground_estimate = 0
.subckt die_ground vdd vss vss_rf estimate=0
xpw vss_rf vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=107.45 perim=44.06
xdn sub vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=178.64 perim=55.5
rsub sub vss {estimate > 0.5 ? 6.7k : 60}
.ends die_ground
