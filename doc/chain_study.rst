===================================
SKY130 feedback chain study
===================================

1 Design
========

The 200 MV/A and 1 GV/A gains are set by one chain of pseudo-resistor cells inside the feedback_chain block, and the 2 MV/A gain by a 2 MΩ res_xhigh_po resistor.
At 1 GV/A the chain is fed from the tap of a k = 8 poly divider between FB and VCLAMP and biased to 125 MΩ.
The study keeps the first-cut chain and raises the 200 MV/A feedback capacitor from 40 fF to 55 fF.
The chosen values are listed below, as written in designs/clamp.toml.

============  =================================  ========================================================
Part          Value                              Reason
============  =================================  ========================================================
Cells N       8                                  16 mV per cell at 1 nA behind the divider (Section 5)
PA, PB        pfet_g5v0d10v5, 8/1 um, 2 fingers  reach 200 MΩ at ss and 85 °C (Section 9)
MBI           nfet_g5v0d10v5, 1/1 um             follower in an isolated p-well pocket
MCS           nfet_g5v0d10v5, 1/2 um             sink on VBC
Cf, 2 MV/A    1.5 pF (mim_cap_1p5)               unchanged
Cf, 200 MV/A  55 fF (mim_cap_55f)                above a quarter of the capacitance to ground (Section 7)
Cf, 1 GV/A    40 fF (mim_cap_40f)                unchanged
Divider       8 × 100 kΩ, tap at 1/8             unchanged
============  =================================  ========================================================

2 Bench
=======

The bench benches/chain.sp holds one feedback_chain with IN held at VCLAMP, as an op-amp of infinite gain holds it, and FB driven from a source.
The current that reaches IN is read in a 0 V source, so the transimpedance is 1/Y21 of the network.
The chain's resistance is the small-signal value at 1 Hz with the 200 MV/A path selected.
VBC is scanned down from the rail in 0.1 V steps and the 200 MΩ and 125 MΩ points are found by regula falsi on ln R.
Every figure is taken at VCLAMP 1.0, 1.65 and 2.3 V.
The bench stops with an error when the scan is not monotonic or the 200 MV/A path reads more than 1 % from 200 MΩ at the VBC found for it, because an earlier version of the bench settled on a DC solution that went astray.

The extracted netlist is Magic's, with parasitics "c".
Magic carries the area of each n-well and of each deep n-well pocket at 120 aF/um² and no perimeter term.
``make wells-sky130`` runs cluster_clamp.extract.wells, which measures every chain well and pocket in the GDS and writes one capacitor for each of them.
Each capacitor follows the sidewall law of the kit's diode model (sky130_fd_pr__model__parasitic__diode_pd2nw for the n-wells, _pw2dn for the pockets) at its own reverse bias and temperature, scaled by the kit's corner parameter, and has no DC path.
The script reads cjsw, mjsw, php, ctp and tphp from the kit's models_diodes.spice under $PDK_ROOT each time it runs.
The kit diode itself is not used, because it brought ngspice's gmin and a false shift of the gate nodes with it (Section 12).
The deck includes that file, so the perimeter part is added on every extracted run and set to zero by ``--at wells=0`` on the schematic.
The bench reads the added capacitance on the DUT's own nodes N1 to N7, as each capacitor's current over its node's voltage, and the post-processing fails the run when the capacitor on N4 differs by more than 2 % from the kit diode's perimeter part at VCLAMP.
This gap of the extraction stands as a 'tool:' row of signoff/pending.
The post-processing (cluster_clamp.extract.chain_caps) sums the extracted capacitance of the chain's nodes from the netlist that the run used and holds the chain RC model to the bench (Section 8).

The figures were made from the repository root after ``make wells-sky130`` with the commands below, each run in its own folder.

.. code-block:: sh

   signoff sim signoff/clamp_sky130.toml chain --out build/chain_study/corners
   signoff sim signoff/clamp_sky130.toml chain --out build/chain_study/schematic --schematic --at wells=0
   signoff sim signoff/clamp_sky130.toml chain --out build/chain_study/crossing --corner slow_hot --at temp=-40

The corners are typical (tt, 3.3 V, 27 °C), slow_hot (ss, 3.0 V, 85 °C, high R and C) and fast_cold (ff, 3.6 V, −40 °C, low R and C).
The crossing is slow_hot at −40 °C.
``make test`` runs the typical corner in CI, and its post-processing fails the stage when the RC model misses the bench.
All figures below are from the extracted netlist unless the schematic is named.

3 Bias of the chain
===================

The chain's resistance against VBC at VCLAMP 1.65 V is given below, from the scan of each run.

=========  ===========  ===========  ===========
VBC (V)    typical      slow_hot     fast_cold
=========  ===========  ===========  ===========
3.0        112.2 kΩ     132.4 kΩ     92.2 kΩ
2.0        139.7 kΩ     160.8 kΩ     118.7 kΩ
1.5        222.6 kΩ     234.8 kΩ     221.0 kΩ
1.2        740.1 kΩ     566.2 kΩ     1.531 MΩ
1.0        4.528 MΩ     2.061 MΩ     26.51 MΩ
0.9        17.54 MΩ     5.539 MΩ     203.6 MΩ
0.8        105.8 MΩ     20.60 MΩ     3.008 GΩ
0.7        924.1 MΩ     108.7 MΩ     53.49 GΩ
0.6        8.488 GΩ     679.2 MΩ     above 20 GΩ
=========  ===========  ===========  ===========

The scan stops once the chain reads above 20 GΩ.
With the first well include the typical chain flattened out near 4.4 GΩ below VBC 0.6 V and read 2.449 GΩ at 0.6 V; that ceiling was the false gate-node shift of Section 12, not the devices.

Near the targets the resistance moves by a factor of 5 to 15 for 100 mV of VBC, so VBC must come from the servo, not from a fixed bias.
The VBC that sets the chain to 200 MΩ (200 MV/A) and to 125 MΩ (1 GV/A behind the divider) is given below.

==============  =======  ========  =========  ========
VBC (V)         typical  slow_hot  fast_cold  crossing
==============  =======  ========  =========  ========
200 MΩ, 1.0 V   0.7745   0.6714    0.9084     1.0041
200 MΩ, 1.65 V  0.7695   0.6663    0.9008     0.9733
200 MΩ, 2.3 V   0.7659   0.6619    0.8976     0.9697
125 MΩ, 1.0 V   0.7970   0.6973    0.9316     1.0659
125 MΩ, 1.65 V  0.7919   0.6922    0.9213     0.9942
125 MΩ, 2.3 V   0.7883   0.6879    0.9180     0.9904
==============  =======  ========  =========  ========

The VBC for a target moves by 8.5 mV to 13.7 mV between VCLAMP 1.0 V and 2.3 V at the three corners, and by 76 mV at the crossing for 125 MΩ, which is why the replica of the gain bias generator is held at VCLAMP.
The schematic (``--schematic --at wells=0`` at each corner) needs the same VBC within 0.7 mV.
With the first well include the extracted VBC sat up to 26 mV below the schematic's, and moved by 12 mV to 36 mV over VCLAMP (Section 12).

The lowest resistance within reach is the chain at VBC on the rail.
At VCLAMP 1.0 V it is 0.207 MΩ per cell at typical, 0.124 MΩ at slow_hot and 0.820 MΩ at fast_cold.
At the crossing it is 6.48 MΩ per cell, 59.5 % below the 16 MΩ that 1 GV/A needs and 74.1 % below the 25 MΩ that 200 MV/A needs.
Both targets are therefore within reach at every corner and at the crossing, with VBC at most 1.07 V.

4 The 2 MV/A path
=================

The 2 MΩ path from FB to IN, switch included, and the poly resistor alone are given below at VCLAMP 1.65 V.

========  =======  ========  =========  ========
R (MΩ)    typical  slow_hot  fast_cold  crossing
========  =======  ========  =========  ========
path      2.0013   2.3044    1.7001     2.3070
resistor  1.9984   2.2976    1.6987     2.2979
========  =======  ========  =========  ========

The path moves by +15.1 % and −15.0 % from typical, within the ±20 % expected of high-resistance poly, and by 0.16 % or less between VCLAMP 1.0 V and 2.3 V at any corner.
The gate switch adds 1.0 kΩ to 9.1 kΩ.

5 Linearity at 1 GV/A
=====================

At 1 GV/A FB was swept 1.2 V either side of VCLAMP.
Steps are taken from the rest point, where no current reaches IN.
A step into IN moves FB below VCLAMP.
The gate from FB to the divider's top (T1G) was 2/0.5 um, and its resistance, 1.3 kΩ to 6.3 kΩ at tt between FB 0.5 V and 3.0 V, sat in series with the 800 kΩ divider.
It is now 21/0.5 um in three 7 um fingers (tests/test_gain_switch.py holds it under 800 Ω).
The step figures below were run with 20.01/0.5 um in 6.67 um fingers, which read 120 Ω to 560 Ω on the same probe, because with 7 um fingers one run of the chain bench met a NaN at the 1 GV/A rest point of the extracted network.
With 20.01 um, however, the pixel's sign-off run voided a dc run at slow_hot, −40 °C, 3.6 V and a loop run at slow_hot, 85 °C, 3.6 V on overflows, while at 21 um every run of the extremes was valid, so the description keeps 21 um and the operating points of both benches stay fragile (design review P5 and S15).

The small-signal transimpedance at 1 Hz is given below, old build → new build where both ran.

============  ====================  ====================  ====================  ====================
1 GV/A (GΩ)   typical               slow_hot              fast_cold             crossing
============  ====================  ====================  ====================  ====================
1.0 V         1.00273 → 1.00085     1.00377               1.00213               1.00260 → 1.00089
1.65 V        1.00425 → 1.00101     1.00830               1.00271               1.01079 → 1.00167
2.3 V         1.00855 → 1.00144     1.00879               1.00615               1.00689 → 1.00135
============  ====================  ====================  ====================  ====================

With no current into IN, FB rests −1.31 mV (1.0 V), −0.0003 mV (1.65 V) and +1.31 mV (2.3 V) from VCLAMP at typical.
The earlier figures of 3.2 mV to 13.9 mV were not junction leakage but ngspice's gmin across the seventeen diodes of the first well include, and they doubled with gmin (design review, L2).
What remains is mostly gmin across device junctions outside the include, and Section 12 gives it at two gmin values and at each corner.
On the schematic at typical, the sweeps at VCLAMP 1.65 V and 2.3 V settled 249 mV and 348 mV from VCLAMP with no current into IN, a DC state that went astray in a netlist with no junctions, so the schematic's step figures are not used, and the bench's own guards do not catch such a state in the sweep.

The bench prints each step's error against the small-signal value (step_*) and against 1 GV/A (gain_*).
The error against 1 GV/A is the systematic error of the gain, and it is given below before and after the change, with the old figures computed from the old step errors and transimpedance.

========================  ===============  ===============  ===========  ===========
Gain error (%)            typical          crossing         slow_hot     fast_cold
                          old → new        old → new        old          old
========================  ===============  ===============  ===========  ===========
1.0 V, 1 nA into IN       +3.07 → +2.95    not reached      +0.49        not reached
1.0 V, 1 nA out of IN     −1.53 → −2.12    −37.6 → −38.1    −1.27        −6.54
1.0 V, 100 pA into IN     +0.41 → +0.23    +9.71 → +9.54    +0.47        +1.43
1.0 V, 100 pA out of IN   −0.05 → −0.25    −7.99 → −8.17    +0.09        −1.09
1.65 V, 1 nA into IN      +1.18 → +1.02    +1.42 → +1.28    +1.57        +1.30
1.65 V, 1 nA out of IN    −0.69 → −1.24    −0.35 → −0.57    −1.35        −0.15
1.65 V, 100 pA into IN    +0.42 → +0.12    +0.75 → +0.15    +0.78        +0.27
1.65 V, 100 pA out of IN  +0.26 → −0.12    +1.26 → −0.00    +0.80        +0.09
2.3 V, 1 nA into IN       +1.22 → +0.97    +1.38 → +1.10    +1.82        +1.16
2.3 V, 1 nA out of IN     −0.85 → −1.24    −0.37 → −0.66    −7.37        −0.18
2.3 V, 100 pA into IN     +0.93 → +0.17    +0.74 → +0.14    +1.00        +0.50
2.3 V, 100 pA out of IN   +0.54 → −0.10    +0.41 → −0.08    +0.48        +0.54
========================  ===============  ===============  ===========  ===========

The old switch added +0.27 % to +1.08 % to every step, growing with VCLAMP, and at 100 pA, where the chain is nearly linear, the error falls from up to +0.93 % to 0.25 % or less.
What remains at 1 nA is the chain's own nonlinearity, +1.0 % into IN and −1.2 % out of IN at VCLAMP 1.65 V at typical, which the reference ratio of the gain bias generator centres.
The 1 nA step out of IN at VCLAMP 2.3 V at slow_hot needs FB at 3.3 V, above the 3.0 V supply, where the switch's PMOS junctions conduct, so that figure lies outside the output swing.
At the crossing at VCLAMP 1.0 V the gates have no room below them (Section 6).

On the new build the runs at slow_hot and fast_cold stopped on operating points that did not converge or went astray, so their new figures are missing and their columns hold the old build's.

With no current into IN, FB rests 3.2 mV (1.0 V), 7.4 mV (1.65 V) and 11.7 mV (2.3 V) above VCLAMP at typical, an offset that the design review (L2) traces to gmin across the well diodes.
R(V) across the whole 1 GV/A path, taken from the rest point, is printed at 0.1 V steps from −1 V to +1 V in the run log of each corner.

6 Gate nodes and the Vc floor
=============================

The sink MCS needs about 4 UT across it, so the lowest gate node must sit at least 4 UT above ground at rest.
The bench reads UT at the run's temperature from a B-source on ``temper`` and prints it as ut_mv with temp_c, which read 27 °C at typical and −40 °C at the crossing.
The post step cluster_clamp.extract.chain_floor prints the margin of the lowest gate over 4 UT for each gain and VCLAMP, the count of misses (floor_misses) and a verdict line, and a miss does not stop the run.
The figures below come from the commands that follow, on the extracted network after ``make wells-sky130``.

.. code-block:: sh

   signoff sim signoff/clamp_sky130.toml chain --corner typical -j 1 --out build/chain_study/typical
   signoff sim signoff/clamp_sky130.toml chain --corner slow_hot --at temp=-40 -j 1 --out build/chain_study/crossing

The lowest gate at rest and its margin over 4 UT (103.5 mV at 27 °C, 80.4 mV at −40 °C) are given below.

================  ================  ================
Lowest gate (mV)  typical           crossing
================  ================  ================
200 MV/A, 1.0 V   274.7 (+171.3)    54.5 (−25.9)
200 MV/A, 1.65 V  924.6 (+821.2)    704.3 (+623.9)
200 MV/A, 2.3 V   1574.5 (+1471.0)  1354.1 (+1273.8)
1 GV/A, 1.0 V     252.6 (+149.1)    37.2 (−43.1)
1 GV/A, 1.65 V    902.5 (+799.0)    687.1 (+606.7)
1 GV/A, 2.3 V     1552.4 (+1449.0)  1337.0 (+1256.6)
================  ================  ================

The floor holds at typical at every VCLAMP and gain.
The stopped slow_hot run of the new build printed 379 mV and 353 mV at VCLAMP 1.0 V before it stopped, and the old build gave 145 mV and 128 mV at fast_cold, all above 4 UT there (123 mV at 85 °C, 80.4 mV at −40 °C).
It is missed at the crossing at VCLAMP 1.0 V by 25.9 mV (200 MV/A) and 43.1 mV (1 GV/A), as before.

A signal that lowers the chain lowers its gates with it.
The bench sweeps FB from ground to the rail at 200 MV/A and 1.2 V either side of VCLAMP at 1 GV/A, and the post step gives the input current at which the lowest gate first crosses 4 UT on either side of rest.
The currents are given below for the datasheet.

====================  ===========================  ====================================================
Input range           typical                      crossing
====================  ===========================  ====================================================
200 MV/A, 1.0 V       0.91 nA into IN (FB 0.81 V)  none at rest; the floor is regained above 2.71 nA out of IN (FB 1.34 V)
200 MV/A, 1.65 V      3.48 nA into IN (FB 0.72 V)  2.76 nA into IN (FB 0.93 V)
200 MV/A, 2.3 V       6.09 nA into IN (FB 0.63 V)  5.82 nA into IN (FB 0.85 V)
1 GV/A, each VCLAMP   not reached within 1.2 V     not reached within 1.2 V, and missed at rest at 1.0 V
====================  ===========================  ====================================================

With the well include as capacitance (Section 12) the typical run reads 0.91, 3.58 and 6.44 nA into IN at VCLAMP 1.0, 1.65 and 2.3 V at 200 MV/A (``signoff sim signoff/clamp_sky130.toml chain --corner typical``); the other columns were not run again.

Out of IN the gates rise with FB, and no sweep reached 4 UT on that side except where the floor is missed at rest.
At 1 GV/A the chain sees an eighth of FB's swing, so the floor does not bound the input range within FB 1.2 V of VCLAMP, and the output swing does.
The runs at slow_hot and fast_cold did not finish on the new build, so their ranges are not given.

7 Capacitance budget
====================

The capacitance of the chain's nodes, summed from the extracted netlist, is given below at VCLAMP 1.65 V.
The nodes on the resistive path are the eight joined sources S1 to S8 and the seven inner nodes N1 to N7.
The well perimeter part is the include's capacitance on N1 to N7, read on the DUT's nodes (Section 2).

=========================================  =======  ========  =========
Capacitance (fF)                           typical  slow_hot  fast_cold
=========================================  =======  ========  =========
path nodes to ground, Magic                85.2     85.2      85.2
well perimeter added on N1 to N7           90.1     103.0     76.1
path nodes to ground, total                175.3    188.2     161.3
path nodes to the gate nodes, Magic        41.5     41.5      41.5
gate nodes to ground, Magic                46.8     46.8      46.8
across one cell, Magic                     0.83     0.83      0.83
Cf as built, 200 MV/A (FB to IN at 1 MHz)  64.1     72.8      56.2
Cf as built, 1 GV/A                        56.3     63.6      49.6
Cf left at 1 kHz, 200 MV/A                 32.9     37.9      26.1
=========================================  =======  ========  =========

Magic's figures do not move with the corner, because its capacitance file has one value per layer pair.
At VCLAMP 1.0 V the added perimeter part is 98.2 fF at typical and 112.7 fF at slow_hot, and 108.4 fF at the crossing.
The built Cf at 200 MV/A is the 55 fF MIM plus about 9 fF of wiring, most of it from the chain's A end (CHA) to the 2 MΩ path's node, which sits at IN below 53 kHz.

The window of the plan's Section 2.3 puts Cf above a quarter of the capacitance to ground.
That quarter is 43.8 fF (typical), 47.1 fF (slow_hot) and 40.3 fF (fast_cold) at 1.65 V, and 48.4 fF at VCLAMP 1.0 V at the crossing, all under the built Cf.
The first-cut 40 fF MIM gave 48.4 fF built at typical, 55.1 fF at slow_hot and 42.5 fF at fast_cold, just above that quarter, and the transimpedance still peaked by 1.13 to 1.31 times, because a ladder of eight cells peaks more than the continuous line of the plan's estimate (1.27 against 1.17 at four times Cf in the RC model).
The built Cf of 64 fF to 73 fF is above the "about 55 fF" of the plan.
The plan's upper bound assumed that the chain's capacitance added to Cf, and the bandwidth row still holds with margin (Section 8), because capacitance to ground takes 30 fF to 35 fF from Cf.

The kit's n-well diode for node N4 (59.28 um², 31.14 um of edge) gives 17.35 fF at 1.0 V, 15.70 fF at 1.65 V and 14.60 fF at 2.3 V reverse bias at typical (19.89, 17.89 and 16.58 fF at slow_hot).
Magic puts 7.83 fF from N4 to VSS, of which 7.11 fF is the well's area at 120 aF/um² and the rest metal.
The kit's area part at 1.65 V is 2.83 fF and its perimeter part 12.87 fF, so Magic's area term is 4.3 fF high and the perimeter term, 12.9 fF, is missing.
The include adds only the perimeter part, 12.87 fF on N4 at 1.65 V as the bench reads it on the DUT's node, so the bench's capacitance to ground is about 4.3 fF per inner node, 30 fF in all, higher than the kit's diode at 1.65 V.
The deep n-well pockets are carried the other way: Magic's 120 aF/um² is under the kit's pw2dn area part (243 aF/um² at 1.65 V), about 1.5 fF short per pocket.

The capacitance from IN to ground at each gain, with FB held, is given below.
It holds the paths not selected, the B-end well and IN's wiring, and adds to the electrode's 5 pF at the op-amp input.

============  =======  ========  =========  ==================
C at IN (fF)  typical  slow_hot  fast_cold  schematic, typical
============  =======  ========  =========  ==================
2 MV/A        220.5    240.4     204.2      69.4
200 MV/A      244.6    265.1     221.3      90.1
1 GV/A        228.9    247.8     206.7      97.5
============  =======  ========  =========  ==================

8 Transfer and the RC model
===========================

The transfer from IN current to FB at VCLAMP 1.65 V is given below, extracted against schematic.
The phase is that of the transimpedance against its DC value.

=====================  =======  ========  =========  ============  =============  ==============
Figure                 typical  slow_hot  fast_cold  sch. typical  sch. slow_hot  sch. fast_cold
=====================  =======  ========  =========  ============  =============  ==============
2 MV/A, −3 dB (kHz)    51.1     39.7      67.6       53.3          41.3           70.8
2 MV/A, 10 kHz         −11.0°   −14.0°    −8.4°      −10.6°        −13.5°         −8.0°
2 MV/A, 100 kHz        −62.8°   −67.9°    −55.9°     −61.8°        −67.1°         −54.5°
200 MV/A, −3 dB (kHz)  24.5     21.4      28.1       14.7          12.7           17.1
200 MV/A, 10 kHz       −25.7°   −30.4°    −21.5°     −34.2°        −38.2°         −30.3°
200 MV/A, 100 kHz      −91.2°   −91.1°    −91.4°     −81.7°        −82.9°         −80.4°
200 MV/A, peaking      1.025    1.012     1.039      1.000         1.000          1.000
1 GV/A, −3 dB (kHz)    3.04     2.67      3.47       3.39          2.92           3.98
1 GV/A, 10 kHz         −74.0°   −75.9°    −71.7°     −71.2°        −73.7°         −68.3°
1 GV/A, 100 kHz        −90.1°   −90.1°    −90.1°     −88.0°        −88.3°         −87.7°
=====================  =======  ========  =========  ============  =============  ==============

The 200 MV/A bandwidth is 20.9 kHz or more at every corner, VCLAMP and the crossing, against the 10 kHz of the bw_200m row.
The extracted chain is faster than its schematic because capacitance to ground takes from Cf.
The peaking at 200 MV/A is largest at VCLAMP 1.0 V: 1.045 at typical, 1.080 at fast_cold and 1.185 at the crossing.
The first-cut 40 fF MIM peaked by 1.13 to 1.31 times on the same extracted network.

The chain RC model (cluster_clamp.sizing.chain_rc) treats each chain path as a ladder of eight equal sections with the measured resistance, the total capacitance to ground spread over the inner nodes, the capacitance across each cell, the built Cf across the path and 2.9 kΩ of switch.
At 1 GV/A the ladder sits behind the k = 8 divider, fed from the tap through a second switch, with the chain at the bench's 125 MΩ target and the built Cf from the divider top to IN.
The bench reads that built Cf from FB to IN at 1 MHz, so it already holds CF200M through the tap, and the model counts CF200M there only.
An earlier model added CF200M across the chain a second time and gave 2.65 kHz against the bench's 3.04 kHz at typical, which its 20 % tolerance let pass (design review, L3).

The chain bench's post step compares the model with the bench at both gains and VCLAMP 1.65 V, within 5 % on the −3 dB frequency and 10° on the phase, and fails the run when a figure is outside.
The figures below are from the post steps of these runs, each in its own folder, after ``make build-sky130 wells-sky130``.

.. code-block:: sh

   signoff sim signoff/clamp_sky130.toml chain --corner typical -j 1 --out build/chain_study/rc_typical
   signoff sim signoff/clamp_sky130.toml chain --corner slow_hot -j 1 --out build/chain_study/rc_slow_hot
   signoff sim signoff/clamp_sky130.toml chain --corner fast_cold -j 1 --out build/chain_study/rc_fast_cold
   signoff sim signoff/clamp_sky130.toml chain --corner slow_hot --at temp=-40 -j 1 --out build/chain_study/rc_crossing

The row with CF200M counted twice is the earlier construction, worked from the same figures.

===================================  =========  =========  =========  =========
Figure                               typical    slow_hot   fast_cold  crossing
===================================  =========  =========  =========  =========
200 MV/A, −3 dB, bench               24.50 kHz  21.40 kHz  28.09 kHz  21.13 kHz
200 MV/A, −3 dB, model               24.81 kHz  21.49 kHz  28.61 kHz  21.37 kHz
200 MV/A, 10 kHz, bench              −25.7°     −30.4°     −21.5°     −30.7°
200 MV/A, 10 kHz, model              −25.6°     −30.4°     −21.3°     −30.5°
200 MV/A, 100 kHz, bench             −91.2°     −91.1°     −91.4°     −91.0°
200 MV/A, 100 kHz, model             −91.7°     −91.4°     −92.0°     −91.4°
1 GV/A, −3 dB, bench                 3.036 kHz  2.666 kHz  3.467 kHz  2.659 kHz
1 GV/A, −3 dB, model                 3.058 kHz  2.696 kHz  3.488 kHz  2.700 kHz
1 GV/A, −3 dB, CF200M counted twice  2.649 kHz  2.335 kHz  3.021 kHz  2.339 kHz
1 GV/A, 10 kHz, bench                −74.0°     −75.9°     −71.7°     −75.9°
1 GV/A, 10 kHz, model                −73.8°     −75.8°     −71.6°     −75.7°
1 GV/A, 100 kHz, bench               −90.1°     −90.1°     −90.1°     −90.1°
1 GV/A, 100 kHz, model               −90.3°     −90.3°     −90.2°     −90.3°
===================================  =========  =========  =========  =========

The model takes the capacitance of the path nodes only and leaves out the gate nodes, and it agrees within 1.8 % and 0.6° at both gains, every corner and the crossing.
With CF200M counted twice the bench lies 13.7 % to 14.7 % above the model at 1 GV/A, which the 5 % check fails at every corner.
The model keeps the switch at 2.9 kΩ and the divider at its drawn values at every corner, and its DC transimpedance at 1 GV/A is 1.0044 GΩ against the bench's 1.0027 GΩ to 1.0108 GΩ.
tests/test_chain_caps.py holds the model to the typical run recorded in tests/cases/chain_typical_figures.txt at both gains.
It fails the model when a −3 dB frequency lies 5.5 % off, is doubled or halved, a built Cf is doubled, a phase changes sign, a figure is missing or printed twice, or CF200M is counted twice.

9 Chain sizes tried for the crossing
====================================

The crossing of Section 6 asks for a lower Vc at the same resistance, which a wider or shorter device gives, while the 200 MΩ target at slow_hot asks for a device that still turns off at the smallest Vc that the follower leaves.
Each size below was built, and the chain bench was run at the crossing and at the three corners on the extracted netlist with the 55 fF Cf.

===========  =========  =================  =====================================  ============================
PA, PB (um)  Gate area  Gates at crossing  200 MΩ at slow_hot                     Result
===========  =========  =================  =====================================  ============================
8/1          8 um²      54 mV, 37 mV       reached, VBC 0.652 V at 1.65 V         floor missed at the crossing
16/0.5       8 um²      155 mV, 138 mV     not reached, at most 148 MΩ at 1.65 V  ceiling missed at slow_hot
12/0.75      9 um²      76 mV, 59 mV       reached, VBC 0.595 V at 1.65 V         floor missed at the crossing
===========  =========  =================  =====================================  ============================

The gate figures are at VCLAMP 1.0 V for 200 MV/A and 1 GV/A.
The 12/0.75 um run at the crossing also met operating points that did not converge at VCLAMP 1.65 V, so only its 1.0 V figures are given.
A run of 16/1 um at the crossing was stopped before it finished, after it read 5.18 MΩ per cell with VBC on the rail, and it is not counted.
16/0.5 um meets the floor but stops at 148 MΩ at slow_hot, because a short device still conducts at the Vc that the follower keeps with its sink off.
The 8/1 um chain stays, and the crossing at VCLAMP 1.0 V and ss, −40 °C is an open item of the crossings study.
The next step to try is a follower with a lower threshold or a longer sink, so that the gate can sit lower without MCS leaving saturation, rather than another PMOS size.

10 Mismatch
===========

The bench benches/chain_mismatch.sp holds a replica of four pseudo_resistor_chain blocks from VCLAMP + 125 mV to VCLAMP (1.65 V) and one feedback_chain at 1 GV/A.
The servo is a search: VBC is swept, and the point where the replica carries 4 × 125 mV / 125 MΩ is taken on the logarithm of its current.
The pixel gets that VBC, IN is held at VCLAMP, and FB is searched until 1 nA leaves or enters IN.
The bench prints the gain error of each step against 1 GV/A, the replica's VBC and its slope, and the resistance of each of the eight pixel cells.
cluster_clamp.sizing.mismatch reads the kit's local mismatch terms at run time (12 mV·um for pfet_g5v0d10v5 and 8.2 mV·um for nfet_g5v0d10v5 on delvto, and the xhigh poly body and head terms), takes each device's gm/ID from an ngspice operating point of one cell at 1 nA and 15.6 mV, and predicts σ of ln R.
The follower's and the sink's threshold errors move Vc and so both chain devices, the sink's through n·UT·dI/I.
From a draw it takes the cell's σ about the mean of the eight cells of each sample, so that the common VBC shift of the servo cancels, and it judges the draw against the prediction with 0.1 % chi-square bounds, which catch a factor of 2.
tests/test_mismatch.py holds the expression to ngspice's own sensitivity to a 1 mV threshold step of each device within 10 %.

The draws were run at typical with fixed seeds 1 to N and 30 valid samples taken in seed order.
signoff voids a sample when ngspice stops on an overflow in the xhigh resistor's body expression at a gmin step, which happened in 1 of 31, 3 of 33 and 2 of 34 samples for the three attempts.
The script lists the void runs before the last sample taken and says, for each, whether the replica's VBC and the gain out of and into IN lie beyond the largest or the least of the valid samples.
It works them from the servo and FB searches that the run printed before ngspice's first error line, and says that a figure cannot be judged when the run printed nothing for it.
A void sample beyond the extremes is shown but does not fail the script, because one more sample lies outside 30 others with a chance of 2 in 31.
The draws of the three attempts were made before the script judged void samples, and their run folders are not kept, so their void samples are not judged.
A draw of the first cut at typical with seeds 1 to 34 on the present tree, made with the commands below, voided no sample, and its first 30 samples gave 20.5 % per cell, 8.03 % for the pixel chain and 3.52 % for the replica.
The commands were:

.. code-block:: sh

   signoff sim signoff/clamp_sky130.toml chain_mismatch --corner typical --out build/mismatch/nominal
   signoff sim signoff/clamp_sky130.toml chain_mismatch --corner typical --samples 34 --out build/mismatch/samples
   python3 -m cluster_clamp.sizing.mismatch --kit sky130 --nominal build/mismatch/nominal/spec/chain_mismatch/typical \
       --samples build/mismatch/samples/spec/chain_mismatch --count 30

Attempts 1 and 2 were run on a copy of the description with the sizes below, and are not committed.
Without mismatch, the replica sets VBC at 0.7914 V, the gain reads +0.66 % out of IN and +1.81 % into IN, and the cells read 15.53 MΩ to 15.73 MΩ.
The +0.66 % is the 1 GV/A switch's resistance in series with the 800 kΩ divider.
The results are given below, drawn against predicted.

==================================  =============  =============  =============
Figure                              Attempt 0      Attempt 1      Attempt 2
==================================  =============  =============  =============
PA, PB (um)                         8/1            24/3           8/1
MBI, follower (um)                  1/1            7/7            4/4
MCS, sink (um)                      1/2            4/12           3/8
σ ln R, PA (%)                      4.14           1.44           4.15
σ ln R, PB (%)                      4.57           1.60           4.57
σ ln R, MBI (%)                     16.84          2.52           4.21
σ ln R, MCS (%)                     11.91          2.20           3.28
σ per cell, drawn (predicted)       22.0 (21.5) %  4.15 (3.98) %  9.06 (8.16) %
σ pixel chain, drawn (predicted)    8.20 (7.61) %  1.72 (1.41) %  3.14 (2.89) %
σ replica, drawn (predicted)        3.70 (3.81) %  0.68 (0.70) %  1.61 (1.44) %
σ divider ratio, drawn (predicted)  0.90 (0.92) %  0.94 (0.92) %  0.92 (0.92) %
σ gain out of IN, drawn             8.91 %         1.89 %         2.79 %
σ gain into IN, drawn               9.09 %         1.95 %         2.92 %
chain block                         2240.7 um²     8646.1 um²     3651.7 um²
feedback_chain                      6657.9 um²     17630 um²      9340.6 um²
==================================  =============  =============  =============

The targets of the split are 5 % per cell, 1.8 % for the pixel chain and 0.9 % for the replica.
The first cut misses all three by four times or more, and the follower MBI, 1/1 um, is the largest part.
The 8/1 um chain devices alone give 6.2 % per cell, so the split cannot be met by the follower and the sink alone.
Attempt 1 meets every target, but its feedback network alone is 1.9 times the 9200 um² of the pixel_area row,.
Attempt 2, with only the follower and the sink grown, cuts the gain's σ by three times and still misses the split, and its feedback network is already 9340.6 um².
No attempt meets both the split and the pixel area, so the first cut stays in designs/clamp.toml, and the mismatch targets stay open in the chain study row of signoff/pending with these figures.
With the first cut the 1 GV/A gain would read 2 % + 3 × 9.1 % = 29 % at 3σ before the servo's offset, against 10 %.
The draw leaves out the servo amplifier, whose offset the gain_bias block adds.
The next steps to try are a feedback_chain placed in less area, so that larger followers and sinks fit, and a trim of the 1 GV/A gain in the gain bias generator, since the chain's σ is set by gate area that the pixel cannot hold.
A 16/2, 8/8 and 4/16 um cell is predicted at 4.6 % per cell and 1.6 % per chain with a chain block of 7861 um², and no draw was run for it.

11 Area
=======

The chain block is 117.69 by 19.04 um, 2240.7 um², which is 280.1 um² per cell.
One cell of the same 8/1 um sizes drawn alone is 355.4 um², and the pseudo_resistor cell of 2/2 um devices is 301.61 um².
The block generator prints the per-cell figure at every build (``python3 -m cluster_clamp.build --kit sky130 --out build/sky130``), and the areas are the figures of ``signoff run signoff/clamp_sky130.toml``.
The whole feedback_chain block is 6657.9 um² with the 55 fF capacitor, against 6616.6 um² with 40 fF.

12 Well include, gmin and the rest offset
=========================================

The first well include wrote the kit's junction diodes, perimeter part only, on the seven inner n-wells, the two end wells and the eight follower pockets.
Two effects of those seventeen diodes reached DC figures, and neither was in the circuit.

ngspice puts gmin (1 pS) across every junction diode, so each diode drew gmin times its reverse bias from its node.
On the inner n-wells this gave the 1 GV/A rest offset of 3.2 mV to 13.9 mV that Section 5 once called junction leakage, and it doubled with gmin (design review, L2).

Each diode also kept a strip of area 5 nm wide along its perimeter, and the kit diode's series resistance, 900e-12 Ω·um² over that area, ties the node to the junction through about 1e8 S.
On a gate node, whose own conductance is about 1 µS, the solution then loses nanoamps of KCL that ngspice's voltage test does not see.
This is the cause of the 200 MV/A transimpedance shift of the design review, P12.
The typical run deck of the chain bench with the first include, held at VCLAMP 2.3 V and the VBC that it found for 200 MΩ (0.7580 V), shows it.
The follower of cell 4 carries 45.60 nA while its sink carries 39.60 nA and the pocket diode reads back 1.7 pA, which is gmin times its bias.
Node G4 sits 7.9 mV below the figure with the pocket diodes at zero size, and the chain reads 200.0 MΩ against 237.0 MΩ.
With a 0 V source in series with the pocket diode of G4, or with a copy of the kit diode whose series resistance is zero, G4 returns to within 0.1 mV of the zero-size figure, and the KLU solver in place of Sparse moves G4 by 9.1 mV instead of 7.9 mV.
tests/test_wells.py repeats the effect on one node, where 40 nA into 40 MΩ with the first include's pw2dn reads 258 mV low.
The diodes were neither a real leakage nor a node reached by another name.
The pockets' own reverse current in the kit model is 0.18 fA each at 27 °C and 0.33 pA at slow_hot (ss, 85 °C), about 1e-5 of the sink current, which moves no gate by more than about 1 µV.

gain_bias builds its replica from schematic pseudo_resistor_chain instances and has no layout, and no bench but the chain bench includes the well file, so the replica never carried the diodes.
A pixel bench with the first include on its extracted network therefore read its chain against a replica without the artifact, which is how P12 was seen.

The include now holds a capacitor for each well that follows the kit diode's sidewall law at the node's own bias and has no DC path.
A linear capacitor at one bias would not follow VCLAMP within a run, so the capacitance is an ngspice behavioural capacitor, which carries no gmin and no current at DC.
tests/test_wells.py holds it to the kit diode's perimeter part in ngspice within 2 % at 0 V, 1.65 V reverse, 0.4 V forward and at 85 °C, to a calculation of 30 um of n-well edge at 1.65 V, and checks that its DC current is zero.

The chain bench at typical and 200 MV/A finds the VBC below for 200 MΩ, with the first include at its drawn size, the same include with its sizes at zero, and the new include.

=========  =============  =================  ===========  =========
VCLAMP     first include  first include, 0   new include  schematic
=========  =============  =================  ===========  =========
1.0 V      0.77328        0.77449            0.77448      0.77448
1.65 V     0.76522        0.76955            0.76954      0.76945
2.3 V      0.75804        0.76594            0.76593      0.76594
=========  =============  =================  ===========  =========

The new include leaves the VBC within 13 µV of the include at zero, so it removes the shift, and the extracted chain agrees with its schematic within 0.1 mV.
At the first include's VBC the new include reads 205.2, 219.4 and 236.9 MΩ against 200.0 MΩ at each VCLAMP, as the include at zero does.

The bench takes gmin as a deck parameter (1 pS unless ``--at gmin=VALUE`` sets it) and prints it as gmin_ps.
The rest offset is interpolated between two operating points 10 mV either side of VCLAMP, taken after a reset with abstol at 1 fA, because below 1 pS the bench's sweeps settle on false points (see below).
The 1 pS figures are from the runs of Section 2, and the 0.1 pS runs were made with the commands below.

.. code-block:: sh

   signoff sim signoff/clamp_sky130.toml chain --corner typical --at gmin=1e-13 --out build/chain_study/gmin_typical
   signoff sim signoff/clamp_sky130.toml chain --corner slow_hot --at gmin=1e-13 --out build/chain_study/gmin_slow_hot

The rest offset (offset_1g_*) in mV is given below at both gmin values.

==================  ==========  ==========  ==========
Run                 1.0 V       1.65 V      2.3 V
==================  ==========  ==========  ==========
typical, 1 pS       −1.308      −0.0003     +1.313
typical, 0.1 pS     −0.132      −0.0001     +0.130
slow_hot, 1 pS      −0.729      +0.583      +1.896
slow_hot, 0.1 pS    +0.177      +0.311      +0.440
fast_cold, 1 pS     −1.618      −0.301      +1.010
crossing, 1 pS      −1.092      +0.309      +1.615
==================  ==========  ==========  ==========

At VCLAMP 1.65 V at typical the offset is under 0.4 µV at both values.
At VCLAMP 1.0 V and 2.3 V it still scales by ten with gmin, but it does not come from the include.
It follows VDD − 2·VCLAMP at typical and fast_cold and is the same on the schematic (−1.308, −0.0003 and +1.313 mV at typical).
It is gmin across the junctions of the switch on the open 2 MΩ path, whose node reaches IN through the resistor, with the NMOS junctions to VSS and the PMOS junctions to VDD cancelling at VCLAMP = VDD/2.
At slow_hot the two values leave +0.28 mV at every VCLAMP that does not scale with gmin, which the schematic at slow_hot does not show (−1.007, +0.304 and +1.616 mV at 1 pS), so it points to the reverse current of the extracted devices' junctions at 85 °C.

The well junctions' own reverse current is not in the bench, since the include carries capacitance only.
In the kit's diodes at ss and 85 °C it is 0.68 pA for an inner n-well, 0.47 pA for an end well and 0.33 pA for a pocket.
Put into the slow_hot run deck as fixed currents, it moves the 1 GV/A rest offset by +2.87 mV to +2.88 mV at each VCLAMP, which is an output offset for the chain sizing to carry at 85 °C.

Below 1 pS the rest of the bench is not robust.
At typical and 0.1 pS dynamic gmin stepping fails 16 times and six operating points are found only by ngspice's transient fallback.
The lowest gate at 1 GV/A and VCLAMP 1.0 V reads 0.001 V against 0.253 V at 1 pS, the 1 nA step out of IN at 1.0 V −99.99 % against −1.45 %, and the 200 MV/A peaking at 1.0 V 1.043 against 1.019, so only the rest offset is taken from the 0.1 pS runs.
In one of the false states the series node XS200M of the 200 MV/A select gate, between two PMOS that are both off at 1 GV/A, sits at 1.33 V instead of 3.28 V, and FB rests 48 mV from VCLAMP at 2.3 V.
With the first include the bench did not run at 0.1 pS, because its operating point failed at VCLAMP 1.0 V and VBC 0.8 V.

The figures of Sections 3 and 7, the rest offset of Section 5 and this section are from runs with the new include.
The other figures of Sections 4, 5, 6 and 8 are from the first include.
The typical figures below are ones that the new include moves, at VCLAMP 1.65 V unless the row names 1.0 V.

========================  =============  ===========
Figure, typical           first include  new include
========================  =============  ===========
200 MV/A, −3 dB (kHz)     24.50          24.12
200 MV/A, 10 kHz          −25.7°         −26.4°
200 MV/A, peaking, 1.0 V  1.045          1.019
1 GV/A, −3 dB (kHz)       3.04           3.02
1 nA into IN, 1.0 V       +2.79 %        +2.44 %
========================  =============  ===========
