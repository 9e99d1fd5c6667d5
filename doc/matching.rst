===================================
SKY130 matched primitives
===================================

1 Design
========

The op-amp's matched devices are drawn as two primitives, a common-centroid input pair (diff_pair) and an interdigitated current mirror of unit fingers (current_mirror).
Both draw their fingers on shared diffusion with a dummy gate at each end of every row, and both write their netlist from the same finger plan as their geometry.
The cells built from designs/clamp.toml are listed below.

====================  ================================================  ===========================================  ===========
Cell                  Devices                                           Order                                        Area
====================  ================================================  ===========================================  ===========
diff_pair             MA, MB: nfet_g5v0d10v5, 60/2 um each, 4 fingers   ABBA over BAAB, isolated p-well on CS        982.3 um²
diff_pair_min         MA, MB: nfet_g5v0d10v5, 2.8/0.5 um, 2 fingers     ABBA in one row, body on VSS                 44.9 um²
current_mirror_load   M3 (diode), M2: pfet_g5v0d10v5, 30/5 um each      2 units each, M3 M2 M2 M3                    811.9 um²
current_mirror_bias   MB (diode), M6, M5: nfet_g5v0d10v5, 1 : 6 : 4     units of 4/3 um, M5 and M6 round MB          564.1 um²
====================  ================================================  ===========================================  ===========

The areas are the figures of ``signoff run signoff/clamp_sky130.toml``, which also gives the wiring capacitance of each cell as extracted (258.7 fF, 5.9 fF, 110.8 fF and 53.8 fF in the order of the table).
diff_pair_min is not used by the op-amp. It carries the one-row order, the body on the substrate, the shortest gate and the narrowest fingers that hold its three tracks through sign-off DRC and LVS.

The pins of the two primitives are listed below.

===========  ==================================================================
Pin          Function
===========  ==================================================================
DA, DB       drains of MA and MB
GA, GB       gates of MA and MB
CS           common source, and the body of the pair when the p-well is isolated
DUM          gates of the dummies, tied by the level above to VSS
G            gates of a mirror, and the drain of its diode
Dx           drain of mirror output Mx (D2, D5, D6)
VDD          ring of the deep n-well (pair) or the n-well (pfet mirror)
VSS          substrate ring
===========  ==================================================================

2 Layout
========

Each row is one diffusion whose columns alternate drain and source.
A drain column is shared by two fingers of one device, and a source column may lie between two devices.
In the pair the rows start with a drain column, so that ABBA puts the drain of A, CS, the drain of B, CS and the drain of A under the five columns.
In a mirror each unit is two fingers round one drain column, and the units are placed in a symmetric order, so that at most one device may have an odd count of units and it takes the middle.
A dummy sits on the net of the column next to it, so its source and drain are joined and it carries no current.

Gate heads of GA sit below each row and those of GB above it, each joined by a li1 strap.
The dummies' heads sit one level further out on the side whose strap stops short of the row's ends.
Every column net runs on a met2 track, over the diffusion in the pair and above it in a mirror, with a via on each of its columns.
The tracks of the pair change order from one row to the next, so that each drain crosses the same gate area of the other device.
The straps reach met1 risers left of the rows, the tracks of the pair are joined from row to row by met1 risers on the right, and the body ring is tied to the source track by a met1 riser along its right side.
The isolated p-well of the pair has its ptap ring on CS inside an n-well ring on VDD over a deep n-well, with an outer ptap ring on VSS.

The PNG renders of all four cells were looked at before landing.
The ring check passes on every ring (``make rings-sky130``), and signoff's DRC, LVS and extraction pass on all four cells.
The three cells that the bench uses are extracted with wire resistance (``parasitics = "rc"``), because the mirrors' source tracks carry all their current.
At typical this moved the bench's ratio errors by at most 0.033 % against the extraction without resistance.

3 Netlist
=========

The netlist holds one kit device line for each finger, with W set to the finger's width and nf = 1, because Magic extracts every finger of a drawn device as a device of its own.
A line with the whole W and nf reads the same at typical but not at the process corners, because the corner shift of the kit's threshold scales with the line's W.
The bench benches/finger_lines.sp sets M6 of current_mirror_bias against the same 24/3 um device written as one line with nf = 12 at the same bias.
That line carries 1.0362 times the current of the cell at slow_hot and 0.9484 times at fast_cold on the schematic, while twelve finger lines agree with the cell within 0.25 % on the extracted netlist at every corner.

.. code-block:: sh

   signoff sim signoff/clamp_sky130.toml finger_lines --out build/matching/finger_lines
   signoff sim signoff/clamp_sky130.toml finger_lines --schematic --out build/matching/finger_lines_schematic

4 Bench
=======

The bench benches/matching.sp holds the three cells at the op-amp's operating point.
The pair carries the plan's 6 uA tail with GB at VCLAMP and both drains held at the gate voltage of the load's diode, and its offset is the difference of the gate voltages at which the two drain currents are equal.
The load mirror carries 3 uA, and M2's drain is held at the gate voltage of a first-cut M4 (5/0.5 um at 4 uA), which it drives in the op-amp.
The bias mirror carries 1 uA, and a second copy carries 10 nA, the chain bias sinks' current.
M6's drain is held at the pair's common source and M5's drain at VCLAMP, where DRV sits at rest.
Each ratio error is the output current over its unit count times the diode current, less one.
The gm/Id of each diode comes from a 1 % step of its current.

The figures were made from the repository root with the commands below, each run in its own folder.

.. code-block:: sh

   signoff sim signoff/clamp_sky130.toml matching --at temp=-40,27,85 --at vclamp=1.0,1.65,2.3 --out build/matching/corners
   signoff sim signoff/clamp_sky130.toml matching --corner typical --samples 30 --out build/matching/samples_typical
   python3 -m cluster_clamp.sizing.matching --kit sky130 --corners build/matching/corners/spec/matching \
       --samples build/matching/samples_typical/spec/matching

The corners are typical (tt, 3.3 V), slow_hot (ss, 3.0 V) and fast_cold (ff, 3.6 V), each here at −40 °C, 27 °C and 85 °C.
The draws at slow_hot and fast_cold were made the same way with ``--corner slow_hot`` and ``--corner fast_cold``.
All figures are from the extracted netlists, and none of these runs is part of CI.

5 Mirror ratio over corners and temperature
===========================================

The ratio errors at VCLAMP 1.65 V are listed below, in percent.

=========  ======  ======  ======  =======  =======  ======
Corner     Temp    M6 1u   M5 1u   M6 10n   M5 10n   M2 3u
=========  ======  ======  ======  =======  =======  ======
typical    −40 °C  −0.555   1.595    0.152    3.158  −0.433
typical    27 °C   −0.021   1.729    1.112    3.423  −0.423
typical    85 °C    0.408   1.872    1.911    3.779  −0.429
slow_hot   −40 °C  −0.732   1.507   −0.099    3.019  −0.384
slow_hot   27 °C   −0.190   1.636    0.870    3.273  −0.377
slow_hot   85 °C    0.240   1.773    1.657    3.606  −0.384
fast_cold  −40 °C  −0.378   1.686    0.405    3.301  −0.487
fast_cold  27 °C    0.150   1.825    1.359    3.579  −0.472
fast_cold  85 °C    0.578   1.974    2.174    3.962  −0.478
=========  ======  ======  ======  =======  =======  ======

M5 runs 1.5 % to 2.0 % high because its drain sits about 0.75 V above the diode's, and the error grows by about 0.3 % from −40 °C to 85 °C.
The worst ratio error at each end of the VCLAMP range is listed below, over the three corners and three temperatures.

=========  ===================================  ===================================
Output     VCLAMP 1.0 V                         VCLAMP 2.3 V
=========  ===================================  ===================================
M6, 1 uA   −14.849 % at slow_hot, −40 °C        1.964 % at fast_cold, 85 °C
M5, 1 uA   0.599 % at fast_cold, 85 °C          2.929 % at fast_cold, 85 °C
M2, 3 uA   −0.487 % at fast_cold, −40 °C        −0.487 % at fast_cold, −40 °C
=========  ===================================  ===================================

At VCLAMP 1.0 V the pair's common source sits 0.113 V above ground at slow_hot and −40 °C, and M6 (24/3 um at 6 uA, in moderate inversion with gm/Id of 16 /V at −40 °C) leaves saturation there.
At VCLAMP 2.3 V M5's drain sits 1.4 V to 1.5 V above the diode's, and channel-length modulation at L = 3 um gives up to 2.9 %.

6 Mismatch against Pelgrom's law
================================

Each sample of the draw runs the whole bench with the kit's mismatch, seeds 1 to 30, and no sample was void.
The kit draws only a threshold step, σ(Vt) = A / √(W·L) with A = 8.2 mV·um for nfet_g5v0d10v5 and 12 mV·um for pfet_g5v0d10v5, read from its model files.
The predicted offset σ is √2 · A / √(W·L) of one pair device, and the predicted σ of ln ratio is the diode's gm/Id times the root sum of the squares of the two devices' σ(Vt).
The drawn σ at typical is listed below against the prediction, with the 0.1 % chi-square bounds of 29 degrees of freedom (0.58 to 1.45 times), which a factor of 2 falls outside.

=================  ==========  ==========  ===================
Figure             Drawn       Predicted   Drawn / predicted
=================  ==========  ==========  ===================
pair offset        1.187 mV    1.059 mV    1.122
M6 / MB, 1 uA      3.048 %     3.315 %     0.920
M5 / MB, 1 uA      2.953 %     3.431 %     0.861
M6 / MB, 10 nA     4.674 %     4.447 %     1.051
M5 / MB, 10 nA     3.787 %     4.603 %     0.823
M2 / M3, 3 uA      1.439 %     1.537 %     0.936
M5 / M6, 1 uA      2.166 %     1.981 %     1.093
=================  ==========  ==========  ===================

The pair's offset σ is 1.192 mV at slow_hot and 1.185 mV at fast_cold.
The σ of M6 / MB at 1 uA is 2.597 % at slow_hot and 3.816 % at fast_cold, against 2.809 % and 4.168 % predicted, because gm/Id of the diode is 11.0 /V at 85 °C and 16.4 /V at −40 °C.
Every drawn σ at the three corners lies inside its bounds.
The diode MB is one unit of 12 um² and sets most of the spread of both ratios to it, while M5 / M6, which sets the op-amp's balance, spreads by 2.166 %.

7 Targets
=========

The targets of the primitives and their figures are listed below.

=============================================  ========  ===================================================
Target                                         Limit     Figure
=============================================  ========  ===================================================
ratio error at 1 uA, −40 °C to 85 °C           2 %       1.974 % worst at VCLAMP 1.65 V (M5, fast_cold, 85 °C)
load ratio error at 3 uA, −40 °C to 85 °C      2 %       0.487 % worst over all VCLAMP
pair offset σ                                  1.5 mV    1.187 mV at typical, 1.192 mV worst of three corners
=============================================  ========  ===================================================

At VCLAMP 1.65 V every ratio holds the 2 % target at every corner and temperature, with 0.026 % left on M5.
The target is missed at the ends of the VCLAMP range.
M6 loses up to 14.849 % at VCLAMP 1.0 V, and M5 reads up to 2.929 % high at VCLAMP 2.3 V, so the study script exits 1 on the corner runs.
Holding M6 at VCLAMP 1.0 V at ss and −40 °C needs it in weak inversion with 0.11 V across it, which needs a larger W/L than these units give.
That belongs to the sizing of the op-amp from the kit's fits, with the VCLAMP low-end budget of Vgs(M1) + Vdsat(M6), and it stays open there.
The 10 nA figures carry no target and reach 3.962 % on M5 at VCLAMP 1.65 V.

8 Checks
========

The finger plan of each cell is read back in the tests.
Every device's centroid lies at the centroid of the whole, a row of AABB or ABAB fails the same check, and every row ends in a dummy on its dummy net at both ends.
The drawn GDS is extracted with klayout.db from poly to met2, and the net of every gate and every column must be the plan's, with the plan's W and L.
The netlist holds one line for each drawn gate, and each dummy has its drain on its source and its gate on DUM or the rail.
A device test pins every finger's terminals to the circuit, and ngspice checks that the pair splits its tail within 1 % at equal gates and steers at least 95 % of it with 200 mV between them, that a finger moved to the other drain fails, and that each mirror copies its ratio.
The bench's ratio errors are compared at one point with a schematic run of the mirror (within 0.05 %), and its gm/Id with the model's own gm/Id of a diode finger (within 2 %).
The study script is tested on run folders made from one recorded run, with cases just past each target, worst values in both orders, a factor of 2 against the prediction, and missing and garbled runs.
