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
``make wells-sky130`` runs cluster_clamp.extract.wells, which measures every chain well and pocket in the GDS and writes the kit's junction diodes with their perimeter part only (sky130_fd_pr__model__parasitic__diode_pd2nw for the n-wells, _pw2dn for the pockets).
The deck includes that file, so the perimeter part is added on every extracted run and set to zero by ``--at wells=0`` on the schematic.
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
1.5        222.5 kΩ     234.7 kΩ     220.9 kΩ
1.2        739.4 kΩ     565.8 kΩ     1.529 MΩ
1.0        4.512 MΩ     2.055 MΩ     26.39 MΩ
0.9        17.37 MΩ     5.498 MΩ     200.1 MΩ
0.8        100.8 MΩ     20.08 MΩ     2.548 GΩ
0.7        683.0 MΩ     95.99 MΩ     17.06 GΩ
0.6        2.449 GΩ     399.4 MΩ     30.42 GΩ
=========  ===========  ===========  ===========

Near the targets the resistance moves by a factor of 4 to 13 for 100 mV of VBC, so VBC must come from the servo, not from a fixed bias.
The VBC that sets the chain to 200 MΩ (200 MV/A) and to 125 MΩ (1 GV/A behind the divider) is given below.

==============  =======  ========  =========  ========
VBC (V)         typical  slow_hot  fast_cold  crossing
==============  =======  ========  =========  ========
200 MΩ, 1.0 V   0.7733   0.6668    0.9083     1.0041
200 MΩ, 1.65 V  0.7652   0.6522    0.9000     0.9726
200 MΩ, 2.3 V   0.7580   0.6355    0.8962     0.9684
125 MΩ, 1.0 V   0.7963   0.6945    0.9315     1.0659
125 MΩ, 1.65 V  0.7890   0.6833    0.9208     0.9937
125 MΩ, 2.3 V   0.7831   0.6716    0.9169     0.9894
==============  =======  ========  =========  ========

The VBC for a target moves by 12 mV to 36 mV between VCLAMP 1.0 V and 2.3 V at the three corners, and by 77 mV at the crossing for 125 MΩ, which is why the replica of the gain bias generator is held at VCLAMP.
The schematic needs the same VBC within 26 mV (slow_hot at 2.3 V) or less.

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
It is now 20/0.5 um in three fingers, and reads 120 Ω to 560 Ω on the same probe (tests/test_gain_switch.py).
The fingers are 6.67 um because with 7 um fingers the 1 GV/A rest point of the extracted network met a NaN.

The small-signal transimpedance at 1 Hz is given below, old build → new build where both ran.

============  ====================  ====================  ====================  ====================
1 GV/A (GΩ)   typical               slow_hot              fast_cold             crossing
============  ====================  ====================  ====================  ====================
1.0 V         1.00273 → 1.00085     1.00377               1.00213               1.00260 → 1.00089
1.65 V        1.00425 → 1.00101     1.00830               1.00271               1.01079 → 1.00167
2.3 V         1.00855 → 1.00144     1.00879               1.00615               1.00689 → 1.00135
============  ====================  ====================  ====================  ====================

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

Out of IN the gates rise with FB, and no sweep reached 4 UT on that side except where the floor is missed at rest.
At 1 GV/A the chain sees an eighth of FB's swing, so the floor does not bound the input range within FB 1.2 V of VCLAMP, and the output swing does.
The runs at slow_hot and fast_cold did not finish on the new build, so their ranges are not given.

7 Capacitance budget
====================

The capacitance of the chain's nodes, summed from the extracted netlist, is given below at VCLAMP 1.65 V.
The nodes on the resistive path are the eight joined sources S1 to S8 and the seven inner nodes N1 to N7.
The well perimeter part is the kit diode's, at the node's bias, on N1 to N7.

=========================================  =======  ========  =========
Capacitance (fF)                           typical  slow_hot  fast_cold
=========================================  =======  ========  =========
path nodes to ground, Magic                85.2     85.2      85.2
well perimeter added on N1 to N7           90.2     103.0     76.1
path nodes to ground, total                175.4    188.3     161.3
path nodes to the gate nodes, Magic        41.5     41.5      41.5
gate nodes to ground, Magic                46.8     46.8      46.8
across one cell, Magic                     0.83     0.83      0.83
Cf as built, 200 MV/A (FB to IN at 1 MHz)  64.1     72.8      56.2
Cf as built, 1 GV/A                        56.3     63.6      49.6
Cf left at 1 kHz, 200 MV/A                 30.9     36.7      26.1
=========================================  =======  ========  =========

Magic's figures do not move with the corner, because its capacitance file has one value per layer pair.
At VCLAMP 1.0 V the added perimeter part is 98.3 fF at typical and 112.8 fF at slow_hot, and 108.5 fF at the crossing.
The built Cf at 200 MV/A is the 55 fF MIM plus about 9 fF of wiring, most of it from the chain's A end (CHA) to the 2 MΩ path's node, which sits at IN below 53 kHz.

The window of the plan's Section 2.3 puts Cf above a quarter of the capacitance to ground.
That quarter is 43.8 fF (typical), 47.1 fF (slow_hot) and 40.3 fF (fast_cold) at 1.65 V, and 48.4 fF at VCLAMP 1.0 V at the crossing, all under the built Cf.
The first-cut 40 fF MIM gave 48.4 fF built at typical, 55.1 fF at slow_hot and 42.5 fF at fast_cold, just above that quarter, and the transimpedance still peaked by 1.13 to 1.31 times, because a ladder of eight cells peaks more than the continuous line of the plan's estimate (1.27 against 1.17 at four times Cf in the RC model).
The built Cf of 64 fF to 73 fF is above the "about 55 fF" of the plan.
The plan's upper bound assumed that the chain's capacitance added to Cf, and the bandwidth row still holds with margin (Section 8), because capacitance to ground takes 30 fF to 36 fF from Cf.

The kit's n-well diode for node N4 (59.28 um², 31.14 um of edge) gives 17.35 fF at 1.0 V, 15.70 fF at 1.65 V and 14.60 fF at 2.3 V reverse bias at typical (19.89, 17.89 and 16.58 fF at slow_hot).
Magic puts 7.83 fF from N4 to VSS, of which 7.11 fF is the well's area at 120 aF/um² and the rest metal.
The kit's area part at 1.65 V is 2.83 fF and its perimeter part 12.87 fF, so Magic's area term is 4.3 fF high and the perimeter term, 12.9 fF, is missing.
The include adds only the perimeter part, so the bench's capacitance to ground is about 4.3 fF per inner node, 30 fF in all, higher than the kit's diode at 1.65 V.
The deep n-well pockets are carried the other way: Magic's 120 aF/um² is under the kit's pw2dn area part (243 aF/um² at 1.65 V), about 1.5 fF short per pocket.

The capacitance from IN to ground at each gain, with FB held, is given below.
It holds the paths not selected, the B-end well and IN's wiring, and adds to the electrode's 5 pF at the op-amp input.

============  =======  ========  =========  ==================
C at IN (fF)  typical  slow_hot  fast_cold  schematic, typical
============  =======  ========  =========  ==================
2 MV/A        220.9    241.4     201.5      69.3
200 MV/A      244.2    267.2     221.4      90.1
1 GV/A        227.2    249.8     205.1      97.5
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

The chain RC model (cluster_clamp.sizing.chain_rc) treats the 200 MV/A path as a ladder of eight equal sections with the measured resistance, the total capacitance to ground spread over the inner nodes, the capacitance across each cell, the built Cf across the path and 2.9 kΩ of switch.
It is compared with the bench at 200 MV/A and VCLAMP 1.65 V, within 20 % on the −3 dB frequency and 10° on the phase.

==============  =========  =========  =========  =========
Figure          typical    slow_hot   fast_cold  crossing
==============  =========  =========  =========  =========
−3 dB, bench    24.50 kHz  21.40 kHz  28.09 kHz  21.13 kHz
−3 dB, model    24.81 kHz  21.49 kHz  28.61 kHz  21.37 kHz
10 kHz, bench   −25.7°     −30.4°     −21.5°     −30.7°
10 kHz, model   −25.6°     −30.4°     −21.3°     −30.5°
100 kHz, bench  −91.2°     −91.1°     −91.4°     −91.0°
100 kHz, model  −91.7°     −91.4°     −92.0°     −91.4°
==============  =========  =========  =========  =========

The model takes the capacitance of the path nodes only and leaves out the gate nodes, and it agrees within 1.9 % and 0.6°.
tests/test_chain_caps.py holds it to the typical run recorded in tests/cases/chain_typical_figures.txt and fails it when the bench's −3 dB frequency is doubled or halved, its Cf is doubled, its phase changes sign or one of its figures is printed twice.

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
signoff voids a sample when ngspice stops on an overflow in the xhigh resistor's body expression at a gmin step, which happened in 1 of 31, 3 of 33 and 2 of 34 samples for the three attempts, and the script lists the void runs.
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
