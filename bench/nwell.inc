* n-well to substrate junction of the drawn core: 1,646 um2 of well, 165 um of edge
* It conducts once a trough lifts VSS over VDD, so it sets how far a large burst reverses the
* rails. The kit's own model of this junction (nwdiode, named ps2nw or pd2nw in the kit's
* libraries) does not run here: in the combined library its current at this area comes out in
* coarse steps (0 A at 0.7 V, 0.12 mA at 0.6 V at an operating point), and its depletion
* capacitance has no forward-bias limit, so every transient stopped 10 ns into a 3 V burst at
* the junction's node, with gear and trapezoidal integration alike and with 100 ohm or 1 kohm
* in series. The junction is therefore written from the kit model's current at 0.8 V (13 to
* 15 mA for the first drawing's 1,470 um2 at 30 C, is = 6.2e-15) and its emission coefficient,
* energy gap and saturation current temperature exponent, without its capacitance (about
* 0.13 pF between the rails at -1.8 V). The compact drawing's well is 1,646 um2: is scaled with
* the area to 6.94e-15 (the edge's share not taken apart).
* 100 ohm stands for the spreading resistance of the substrate and the well between the
* junction and their taps (estimated).
.subckt tw_nwell VDD VSS
djunction VSS VDD tw_nwell_junction
.model tw_nwell_junction d (is=6.94e-15 n=1.0791 rs=100 eg=1.17 xti=5.2 tnom=30 bv=16.8 ibv=1.06e-3)
.ends tw_nwell
