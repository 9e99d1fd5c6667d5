===================================
SKY130 pixel schematic
===================================

1 Design
========

The pixel is a transimpedance amplifier that holds the electrode node IN at VCLAMP and returns the electrode current through a switched feedback network, so that OUT = VCLAMP − Ie·Rf at low frequency.
It is built in designs/clamp.toml as three blocks that write their netlists from the description and the sizes of ``python3 -m cluster_clamp.sizing.opamp``: opamp, gain_bias and clamp_pixel (cluster_clamp/blocks/).
None of the three is laid out yet, so each stands in signoff/clamp_sky130.toml with ``layout = ""``, and ``signoff run`` holds the schematic of clamp_pixel to every row of the specification (items ROW/schematic).
The margin, bandwidth, noise and supply current rows and the clamp error without mismatch are held at the twelve supply and temperature extremes (Section 10), and the 30-sample draws of the clamp error at typical, slow_hot and fast_cold.
The parts that the blocks are built from are drawn and signed off (drc, lvs and pex) as cells of their own.

The pins of clamp_pixel are listed below, in the order of its subcircuit.

=============  ==========  ==============================================================
Pin            Direction   Function
=============  ==========  ==============================================================
IN             analog in   electrode node, held at VCLAMP
VCLAMP         analog in   clamp voltage, 1.0 V to 2.3 V
FB             analog in   far end of the feedback network, joined to DRV by the tile
DRV            analog out  second-stage drain, ahead of Rph
OUT            analog out  DRV through Rph, drives the load and the row switch
COL            analog out  column line, from OUT through the row switch
ROW, ROWB      digital in  row select and its complement
VBN            bias in     gate voltage of the NMOS sinks, from gain_bias
VBC            bias in     gate voltage of the chain's sinks, from gain_bias
GSEL1, GSEL0   digital in  gain select: 00 2 MV/A, 01 200 MV/A, 10 1 GV/A
VDD, VSS       supply      3.0 V to 3.6 V, ground
=============  ==========  ==============================================================

The row switch is a transmission gate of a 2/0.5 um nfet and a 4/0.5 um pfet.
DRV and FB are separate pins, so that the loop bench can open the loop between them; every other bench joins them, as the tile will.
At 200 MV/A the input range is narrow: at VCLAMP 1.65 V a current of 5 nA into IN already drives OUT to ground and lets IN leave VCLAMP (Section 11).

2 Op-amp
========

The op-amp is a two-stage Miller amplifier whose devices take the sizes of doc/sizing.rst.
Its cells are listed below.

===================  ==========================  ============================================================
Cell                 Part                        Contents
===================  ==========================  ============================================================
opamp_pair           M1A, M1B                    66.6/2 um each, four fingers, ABBA over BAAB, isolated p-well on CS
opamp_load           M3 (diode), M2              33/5 um each, two units of two fingers
opamp_tail           M6, M5                      38.1/1.5 um and 25.4/1.5 um, gates on VBN, no diode
mim_cps              Cps                         4.50 pF, equal pieces on one met3 plate
poly_resistor_rps    Rps                         40.1 kΩ res_xhigh_po, in series with Cps
poly_resistor_rph    Rph                         4 kΩ res_xhigh_po, from DRV to OUT
(in opamp)           M4                          44/5 um pfet in four fingers, DRV on its drain
===================  ==========================  ============================================================

M1A takes IN and feeds the diode M3, and M1B takes VCLAMP and feeds the first-stage output X, so DRV falls as IN rises.
Cps runs from X to the node between Cps and Rps, whose met3 plate is on that node, and Rps from there to DRV.
The pixel holds no reference diode: M6 and M5 mirror the VBN diode of gain_bias.
The zero-offset condition (W/L)4/(W/L)3 = 2·(W/L)5/(W/L)6 holds exactly in the cells (1.333 on both sides), and tests/test_pixel_blocks.py holds every cell to the ``[sized.sky130]`` table.
As a unity follower at tt the op-amp leaves under 10 µV of systematic offset at VCLAMP 1.0, 1.65 and 2.3 V and draws 10.3 µA to 11.0 µA.

3 Gain bias generator
=====================

gain_bias is the replica servo of the array.
Four chains from the pseudo_resistor_chain cell run in parallel from IREF_PR to VCLAMP, and the bench's 4 nA IREF_PR flows through them.
The bench's 1 µA IDV flows through a string of eight 25 kΩ units from VCLAMP, whose fifth tap sits at VCLAMP + 125 mV and whose top at VCLAMP + 200 mV.
GSEL1 chooses the tap through a transmission gate: 125 mV for 1 GV/A, where each replica chain reads 125 MΩ, and 200 mV at 2 MV/A and 200 MV/A, where it reads 200 MΩ, so that the chain is ready when the gain is switched back.
dV is the chain's full drop at 1 nA for each target.
A symmetrical OTA compares the replica's top with the chosen tap and drives VBC, which rises while the replica's drop is too large.
Its pair is 40/8 um in four fingers each, in its own p-well on the tail node, with a tail of about 17 nA from VBN through a 1/12 um device and 20/20 um mirrors.
The low tail puts the servo's crossover on the 10 pF hold capacitor (mim_cap_vbc) below the replica's own pole.
The diode MB (6.35/1.5 um) takes the 1 µA IBIAS of the bench and gives VBN.
The block's pins are listed below.

=========  ==========  ====================================================================
Pin        Direction   Function
=========  ==========  ====================================================================
VCLAMP     analog in   common mode of the replica, held at VCLAMP as every selected chain is
IREF_PR    current in  reference current of the replica, 4 nA (ideal in the benches)
IDV        current in  current of the dV string, 1 µA (ideal in the benches)
VBC        bias out    gate voltage of every chain's sinks
VBN        bias in     IBIAS into the diode MB, and the gate voltage of the NMOS sinks
GSEL1      digital in  1 GV/A target when high
VDD, VSS   supply      its own supply in the benches, so that idd is the pixel's alone
=========  ==========  ====================================================================

IREF_PR and IDV are ideal sources in every bench until the bias reference of the next release exists.
With no mismatch the servo holds the replica's drop within 0.9 mV of its tap, a systematic offset of the OTA's output mirrors whose drains sit away from their diodes'.
dV is IDV times the xhigh sheet resistance, so with an ideal IDV the 200 MV/A and 1 GV/A targets follow the kit's resistor corner: the gain_draw bench without mismatch, which holds VCLAMP at 1.65 V, reads dV 124.9 mV at typical, 143.5 mV at slow_hot and 106.2 mV at fast_cold, and the 1 GV/A gain +1.2 %, +16.0 % and −13.7 % (step out of IN).
The reference must therefore supply IDV in inverse proportion to an xhigh resistor, as a reference voltage across one does, so that dV becomes a resistor ratio times that voltage; this is listed in signoff/pending under gain_bias.
At ss, −40 °C and VCLAMP 1.0 V the 1 GV/A and 200 MV/A gains fail by far more than that and depend on the signal's size, because the chain's gates sit under 4 UT there (SKY130 feedback chain study, Section 6), and a reference for dV does not remove that floor.
A first version copied VBN's current into the string through mirrors, and its draw gave 7 % of dV spread and a 2.7 % drift over VCLAMP, which the IDV pin removes.

4 Benches
=========

The benches are plain ngspice decks in benches/, each with the electrode model on IN (RS 100 MΩ to a node EL, CEL 5 pF and REL 1500 GΩ from EL to ground), one gain_bias instance on a supply of its own, IBIAS 1 µA into VBN, IREF_PR 4 nA and IDV 1 µA.
They are listed below with the figures that the specification's rows read.

=========  =====================================================  ==============================================
Bench      Analysis                                               Figures of the rows
=========  =====================================================  ==============================================
dc         VCLAMP from 1.0 V to 2.3 V at each gain                clamp_error_*_mv, idd_*_ua
loop       Tian probe between DRV and FB at each gain, VCLAMP     pm_2m_deg, pm_200m_deg, pm_1g_deg
           1.0, 1.65 and 2.3 V, with 5 pF on OUT and unloaded
ac         input current to OUT at each gain and VCLAMP           bw_2m_khz, bw_200m_khz
noise      output noise at 200 MV/A, 1 Hz to 10 kHz               vn_200m_mv
gain_draw  1 GV/A steps of 1 nA out of and into IN                no row; the draw of Section 9
=========  =====================================================  ==============================================

ngspice runs the kit in its HSPICE mode, where Newton fails at most points of these circuits and every point falls back on gmin stepping.
That stepping can settle on a false solution, with an xhigh body on the negative-resistance branch of its voltage coefficient and DRV or the 1 GV/A divider beyond the rails, or on ngspice's transient operating point, which leaves CEL partly charged and EL off IN.
Every bench therefore checks each operating point it uses (DRV and the divider tap within the rails, IN within 50 mV of VCLAMP where the bench holds the loop, EL within 1 mV of IN) and tries again with another stepping, and a run whose every try strays is void.
The dc bench sweeps the three gains up, down and up again, so that each starts from the last one's solution, and resets ngspice before a retry, because a start on a false solution overflows the xhigh body's expression and voids the run.

5 Clamp error and supply current
================================

The dc bench sweeps VCLAMP at 1.0, 1.65 and 2.3 V, where the offset and the headroom show, in each of the 30 fixed-seed samples of the clamp error rows and at each of the twelve supply and temperature extremes.
It takes 0.1 V steps only without mismatch at the typical supply of 3.3 V, which no extreme shares, and the datasheet takes its curve from that run (``signoff sim signoff/clamp_sky130.toml dc --corner typical --samples 0 --at temp=27 --at vdd=3.3``).
The clamp error is the largest \|V(IN) − VCLAMP\| of a sweep, and the supply current the largest current into the pixel's VDD pin, which carries the op-amp and the chain's followers and sinks.
Each try of a sweep sets GSEL1 and GSEL0 again, because ngspice's ``reset`` before a retry re-reads the deck and drops every ``alter``, and the bench ends with an error unless both read the levels of the gain whose figures it prints.
The figures of the runs without mismatch are given below, typical from the 0.1 V run above and slow_hot and fast_cold at their own supply and temperature from the sign-off run of Section 10, which sweeps 1.0, 1.65 and 2.3 V.

=========================  ===========  ===========  ===========
Figure                     typical      slow_hot     fast_cold
=========================  ===========  ===========  ===========
``clamp_error_2m_mv``      0.00871147   0.0298061    0.00917546
``clamp_error_200m_mv``    0.00871001   0.0298386    0.00917387
``clamp_error_1g_mv``      0.00866253   0.0307846    0.00912012
``idd_2m_ua``              10.3176      9.89846      12.0765
``idd_200m_ua``            10.3177      9.89849      12.0766
``idd_1g_ua``              10.4954      9.9677       12.9121
``vbc_least_200m``         0.765343     0.652789     0.904696
``vbc_least_1g``           0.787574     0.678775     0.925244
=========================  ===========  ===========  ===========

The worst clamp error of the valid samples of the draw is 2.99 mV at typical, 3.12 mV at slow_hot and 2.79 mV at fast_cold, at every gain alike, against the 10 mV limit.
25 of the 90 sample runs of the sign-off run of Section 10 are void, so signoff counts the clamp error rows as not measured; they stand in signoff/pending as items clamp_error_*/schematic.
In 22 of them ngspice stopped on an overflow of an xhigh body's expression during gmin stepping, and in 3 every try of the 200 MV/A sweep settled on a false solution beyond the rails.
The void seeds are 2, 8, 12, 14, 16, 18, 19, 24, 26 and 27 at typical, 1, 4, 12, 13, 14, 20 and 23 at slow_hot, and 4, 9, 10, 12, 13, 19, 20 and 26 at fast_cold.
The earlier run had 8 void samples, because a retry after ``reset`` then ran at 2 MV/A whatever gain it was meant for (design review P1), so a retried 200 MV/A or 1 GV/A sweep looked valid; with the gain set again on every try those retries run at their own gain, and more of them overflow.
Whether the void samples would have been the largest of the draw is not known.

The clamp error at slow_hot and VCLAMP 2.3 V, the case of design review R6, stays at tens of microvolts without mismatch, so the load's headroom holds there.
The clamp error hardly depends on the gain, because it is the op-amp's offset, which the same sample keeps at every gain.
The supply current is highest at fast_cold, where the chain's sinks carry the most, and stays under the 16 µA limit at every gain.

6 Loop phase margin
===================

6.1 Bench
---------

The loop bench, benches/loop.sp, opens the loop of the pixel between DRV and FB with a Tian probe: a 0 V source in series from DRV to FB and a current source into FB.
Two ac runs, the first with the voltage injected and the second with the current injected, give the loop gain T = (Tv·Ti − 1)/(Tv + Ti + 2), as in the sizing model.
Each run sweeps 40 points a decade from 1 Hz to 1 GHz.
Each unity crossing of \|T\| is interpolated on ln \|T\| against ln f, and a case's margin is the least over all of its crossings.
A case whose \|T\| never crosses unity, or is still above unity at 1 GHz, prints an error and ends the run with no figure.

The bench runs each gain (GSEL1 GSEL0 at 00 for 2 MV/A, 01 for 200 MV/A and 10 for 1 GV/A) at VCLAMP 1.0 V, 1.65 V and 2.3 V.
Each point is run twice, once with 5 pF on OUT and the row switch closed, and once with the row switch open and nothing on OUT.
The supplies, bias, gain_bias instance and electrode are those of the dc bench.

Each ac run keeps the operating point it was linearized at, and the bench checks both points of each case.
DRV and the divider tap must lie within 0.1 V of the rails, IN must lie within 50 mV of VCLAMP, and the electrode node must lie within 1 mV of IN.
Every operating point starts again from zero by gmin stepping, so a point that fails is tried again with other stepping, first the fixed gmin ladder, then source stepping, and last ngspice's transient operating point alone, run for 10 ms (twenty times RS·CEL) so that CEL charges.
A case that fails every try prints an error and ends the run.
The electrode check rejects the points that ngspice reaches through its transient operating point, where CEL is left partly charged.

6.2 Runs
--------

The sign-off run holds the bench at the twelve supply and temperature extremes (Section 10).
The tables below give each corner at its own supply and temperature, so slow_hot and fast_cold come from that run (commit 4ab93fc), and typical from ``signoff sim signoff/clamp_sky130.toml loop ac noise --corner typical --samples 0 --at temp=27 --at vdd=3.3`` on the same tree.
Sections 7 and 8 take their figures from the same runs.
A try that strays prints its line in the log, so the number of tries each case took can be read there.

6.3 Phase margin
----------------

The phase margin of each case is given below, in degrees, as the bench prints it.

==============================  =======  ========  =========
Figure (deg)                    typical  slow_hot  fast_cold
==============================  =======  ========  =========
``pm_2m_v1p0_5pf_deg``          70.2573  75.293    65.5107
``pm_2m_v1p0_unloaded_deg``     115.106  118.556   111.582
``pm_2m_v1p65_5pf_deg``         70.7439  75.5199   65.9816
``pm_2m_v1p65_unloaded_deg``    116.04   119.583   109.561
``pm_2m_v2p3_5pf_deg``          70.7001  75.7098   66.0745
``pm_2m_v2p3_unloaded_deg``     115.312  119.263   107.23
``pm_200m_v1p0_5pf_deg``        83.5756  85.9196   82.6483
``pm_200m_v1p0_unloaded_deg``   95.8179  97.2013   96.0762
``pm_200m_v1p65_5pf_deg``       82.8873  85.2308   80.2962
``pm_200m_v1p65_unloaded_deg``  96.5403  97.5773   95.8176
``pm_200m_v2p3_5pf_deg``        83.0282  85.4312   80.4242
``pm_200m_v2p3_unloaded_deg``   96.7641  97.2056   96.1299
``pm_1g_v1p0_5pf_deg``          86.2484  88.0615   84.8984
``pm_1g_v1p0_unloaded_deg``     96.336   97.3715   95.8861
``pm_1g_v1p65_5pf_deg``         86.0222  87.9862   83.8643
``pm_1g_v1p65_unloaded_deg``    96.694   97.6691   96.0084
``pm_1g_v2p3_5pf_deg``          86.1222  88.3026   83.9183
``pm_1g_v2p3_unloaded_deg``     96.8529  97.5257   96.1981
==============================  =======  ========  =========

The crossover frequency of each case, at the crossing that sets its margin, is given below in kHz.

==============================  =======  ========  =========
Figure (kHz)                    typical  slow_hot  fast_cold
==============================  =======  ========  =========
``fc_2m_v1p0_5pf_khz``          1215.39  981.224   1593.66
``fc_2m_v1p0_unloaded_khz``     2271.96  1718.58   3361.09
``fc_2m_v1p65_5pf_khz``         1298.81  1039.49   1737.39
``fc_2m_v1p65_unloaded_khz``    2783.97  2019.34   4663.73
``fc_2m_v2p3_5pf_khz``          1330.06  1041.52   1785.41
``fc_2m_v2p3_unloaded_khz``     3011.66  2053.4    5168.27
``fc_200m_v1p0_5pf_khz``        281.835  231.931   358.067
``fc_200m_v1p0_unloaded_khz``   290.57   238.117   371.746
``fc_200m_v1p65_5pf_khz``       319.175  257.639   421.325
``fc_200m_v1p65_unloaded_khz``  331.415  265.85    441.986
``fc_200m_v2p3_5pf_khz``        323.832  247.083   430.041
``fc_200m_v2p3_unloaded_khz``   336.584  255.25    451.737
``fc_1g_v1p0_5pf_khz``          240.91   198.468   303.909
``fc_1g_v1p0_unloaded_khz``     246.228  202.248   311.853
``fc_1g_v1p65_5pf_khz``         258.195  209.037   340.892
``fc_1g_v1p65_unloaded_khz``    264.611  213.395   351.702
``fc_1g_v2p3_5pf_khz``          261.891  200.495   347.832
``fc_1g_v2p3_unloaded_khz``     268.605  205.054   359.186
==============================  =======  ========  =========

The specification's figures are the least margin of each gain over its six cases, given below in degrees against the limit of 45°.

===============  =======  ========  =========
Figure (deg)     typical  slow_hot  fast_cold
===============  =======  ========  =========
``pm_2m_deg``    70.2573  75.293    65.5107
``pm_200m_deg``  82.8873  85.2308   80.2962
``pm_1g_deg``    86.0222  87.9862   83.8643
===============  =======  ========  =========

Every case holds 45° at every corner, with Cps at 4.50 pF and Rps at 40.1 kΩ.
The least margin at these three points is 65.5° at fast_cold, 2 MV/A, VCLAMP 1.0 V and 5 pF on OUT.
At 2 MV/A the 5 pF load sets the margin at every corner.
The earlier compensation (Cps 2.50 pF, Rps 45.8 kΩ) read 53.3° here but fell to 33.5° and 43.9° at two extremes, which Section 10 gives.

6.4 Second opinion
------------------

The bench is compared with the loop model of the sizing code (``cluster_clamp.sizing.opamp.margin``) at 2 MV/A with 5 pF on OUT, the case that sets Cps in the model.
The model has no VCLAMP, so the bench's case at VCLAMP 1.65 V stands against it.
The model's figures below are for the sizes that ``cluster_clamp.sizing.opamp.size`` computes from the committed fit, and the bench's are those of Section 6.3.

==========  ==================  ==================  ======================  ======================
Corner      Model margin        Bench margin        Model crossover         Bench crossover
==========  ==================  ==================  ======================  ======================
typical     71.77°              70.74°              1302 kHz                1299 kHz
slow_hot    65.56°              75.52°              1059 kHz                1039 kHz
fast_cold   80.71°              65.98°              1826 kHz                1737 kHz
==========  ==================  ==================  ======================  ======================

The crossovers agree within 5 % at every corner, while the margins agree only at typical.
The model has its least margin at slow_hot and the bench at fast_cold, and the model is 14.7° above the bench at fast_cold and 10.0° below it at slow_hot.
The model keeps Rps and Rph at one value over the corners, while the bench's xhigh poly follows the kit's resistor corners (design review P4), which is why the model alone missed the extremes of Section 10.

tests/test_loop_bench.py holds the comparison at typical, where the bench runs the one case through its ``only_gain``, ``only_vclamp`` and ``only_load`` switches.
The phantom zero flattens the phase near the crossover, so a factor of 2 in the model's loop gain changes its margin by less than 4° (75.56° at half, 71.73° at twice, against 71.77°).
The same factor moves the crossover to 746 kHz and 2239 kHz, 0.57 and 1.72 times its value.
The test therefore holds the crossover within 25 %, which a factor of 2 either way fails, and the margin within 6°.
A quarter of Cps takes 34.6° off the model's margin at typical, so the 6° bound still catches a fault in the compensation.
The test also checks that both factors of 2 fall outside the 25 % band.

The same file tests the bench's arithmetic on a linear stand-in for the pixel, with no kit.
A two-pole loop matches the margin and crossover worked by hand within 0.05° and 0.1 %.
A loop that crosses unity three times gives the least of its three margins.
With the margins falling as VCLAMP rises in one run and rising in another, the least margin of a gain is the smallest of its cases in either order.
A loop below unity throughout, a loop still above unity at 1 GHz, and a divider tap beyond the rail at every try each end the run with an error and no margin.
``python3 -m pytest -q tests/test_loop_bench.py`` runs all nine tests in about 18 s.

7 Transimpedance and bandwidth
==============================

The ac bench, benches/ac.sp, injects an ac current into IN of one pixel and reads v(out) from 1 Hz to 100 MHz at 40 points a decade.
IN carries the electrode model (RS 100 MΩ to a cell of CEL 5 pF and REL 1500 GΩ), OUT carries 5 pF, the row switch is on and the gain bias generator sits on the bench with IBIAS 1 µA, IREF_PR 4 nA and IDV 1 µA.
The transimpedance is \|v(out)/i\| at 1 Hz, where every gain is flat.
The bandwidth is the first frequency at which \|Z\| falls 3 dB below its 1 Hz value, and the peaking is the highest \|Z\| of the sweep over the 1 Hz value.
Each op is held within the rails at DRV and at the divider tap and within 50 mV of VCLAMP at IN, and the ac run's own 1 Hz value within a factor of two of its gain; no op strayed in the runs below.
clamp_pixel and gain_bias have no layout yet, so every figure is from their schematics.
The figures come from the runs of Section 6.2, each corner at its own supply and temperature.

The transimpedance of each gain and VCLAMP is given below, in MΩ.

======================  =========  =========  =========
Figure                  typical    slow_hot   fast_cold
======================  =========  =========  =========
``zt_2m_v1p0_mohm``     2.00071    2.30099    1.70026
``zt_2m_v1p65_mohm``    2.00121    2.30434    1.70009
``zt_2m_v2p3_mohm``     2.00392    2.3037     1.70181
``zt_200m_v1p0_mohm``   205.019    235.351    181.125
``zt_200m_v1p65_mohm``  202.672    233.922    171.518
``zt_200m_v2p3_mohm``   202.506    234.241    171.168
``zt_1g_v1p0_mohm``     1025.99    1174.84    923.766
``zt_1g_v1p65_mohm``    1015.93    1169.33    863.186
``zt_1g_v2p3_mohm``     1015.27    1167.65    861.918
======================  =========  =========  =========

The −3 dB bandwidth of each gain and VCLAMP is given below, in kHz.
``bw_2m_khz`` and ``bw_200m_khz``, the figures of the bw_2m and bw_200m rows, are printed once for each VCLAMP, at 1.0, 1.65 and 2.3 V in that order, and signoff holds each value to 10 kHz.

======================  ===========================  ===========================  ===========================
Figure                  typical                      slow_hot                     fast_cold
======================  ===========================  ===========================  ===========================
``bw_2m_v1p0_khz``      53.6494                      41.5342                      71.4464
``bw_2m_v1p65_khz``     53.6448                      41.5375                      71.416
``bw_2m_v2p3_khz``      53.6596                      41.5625                      71.4308
``bw_2m_khz``           53.6494, 53.6448, 53.6596    41.5342, 41.5375, 41.5625    71.4464, 71.416, 71.4308
``bw_200m_v1p0_khz``    15.0521                      11.2238                      20.6199
``bw_200m_v1p65_khz``   14.1003                      10.517                       19.557
``bw_200m_v2p3_khz``    14.1103                      10.5229                      19.5819
``bw_200m_khz``         15.0521, 14.1003, 14.1103    11.2238, 10.517, 10.5229     20.6199, 19.557, 19.5819
``bw_1g_v1p0_khz``      3.25768                      2.43882                      4.29186
``bw_1g_v1p65_khz``     3.25996                      2.43056                      4.51848
``bw_1g_v2p3_khz``      3.26403                      2.42766                      4.52781
======================  ===========================  ===========================  ===========================

No gain peaks: the highest \|Z\| of every sweep is its 1 Hz value, as the table below shows.

===================  =======  ========  =========
Figure               typical  slow_hot  fast_cold
===================  =======  ========  =========
``peak_2m_v1p0``     1        1         1
``peak_2m_v1p65``    1        1         1
``peak_2m_v2p3``     1        1         1
``peak_200m_v1p0``   1.00002  1.00001   1.00001
``peak_200m_v1p65``  1        1         1
``peak_200m_v2p3``   1        1         1
``peak_1g_v1p0``     1        1         1
``peak_1g_v1p65``    1        1         1
``peak_1g_v2p3``     1        1         1
===================  =======  ========  =========

The least 200 MV/A bandwidth at these three points is 10.52 kHz, at slow_hot and VCLAMP 1.65 V, 5.2 % above the limit; at slow_hot and −40 °C it misses (Section 10).
At 200 MV/A the bandwidth at VCLAMP 1.0 V reads about 7 % above that at 1.65 V and 2.3 V at every corner.
The chain's devices sit a few microvolts from Vds = 0, and the kit's charge model changes with the sign of their Vds, which differs between these ops.
In a run of an earlier build of the same circuit, the typical point at VCLAMP 1.0 V read 13.62 kHz when the looser tolerances of the dc bench gave the other sign, so the 200 MV/A bandwidth carries about 7 % of model uncertainty.
The transimpedance at 200 MV/A and 1 GV/A follows the chain's bias from the gain bias generator on the bench: 233.9 MΩ and 1.169 GΩ at slow_hot, 171.5 MΩ and 863.2 MΩ at fast_cold, at VCLAMP 1.65 V, mostly the xhigh corner of dV (Section 3).

8 Output noise
==============


The noise bench, benches/noise.sp, holds the same pixel, electrode and load at 200 MV/A and runs ngspice .noise at OUT with the test current source on IN as the input, from 1 Hz to 10 kHz at 20 points a decade.
``vn_200m_mv``, the f0.280955 0.3342    0.219423
The bench also integrates the spectrum itself and stops unless the two agree within 2 %, unless every point of the spectrum is a positive number, and unless the noise run's own transimpedance at 1 Hz lies within a factor of two of 200 MV/A.
A fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, so these checks also stop the bench when such a device leaves a nan.
``vn_rs_200m_*`` is the part of RS, and ``vn_pixel_200m_*`` the square root of the total less the squares of the RS and REL parts, which holds the pixel and the gain bias generator.
The figures come from the runs of Section 6.2.

The integrated output noise and its parts are given below, in mV rms from 1 Hz to 10 kHz.

==========================  ========  ========  =========
Figure                      typical   slow_hot  fast_cold
==========================  ========  ========  =========
``vn_200m_mv``              0.280955  0.3342    0.219423
``vn_200m_v1p0_mv``         0.285899  0.339795  0.230453
``vn_200m_v1p65_mv``        0.280955  0.3342    0.219423
``vn_200m_v2p3_mv``         0.280782  0.334449  0.219068
``vn_rs_200m_v1p0_mv``      0.241058  0.290181  0.192994
``vn_rs_200m_v1p65_mv``     0.236458  0.285146  0.182114
``vn_rs_200m_v2p3_mv``      0.236282  0.285558  0.181759
``vn_pixel_200m_v1p0_mv``   0.153718  0.17679   0.125944
``vn_pixel_200m_v1p65_mv``  0.151733  0.174301  0.122397
``vn_pixel_200m_v2p3_mv``   0.151687  0.174105  0.122287
==========================  ========  ========  =========

The noise_200m row holds with 0.23 mV to spare at its worst corner, slow_hot, and at every extreme (Section 10).

8.1 Against a hand sum
----------------------


The hand sum counts three terms at 27 °C, each integrated from 1 Hz to 10 kHz with its own band shape, from the design values Rf = 200 MΩ and Cf = 55 fF.
RS drives 4kT·Rs through the electrode into the virtual ground, so its term is 4kT·Rs·\|Zf/(Rs + Zel)\|², with Zf = Rf/(1 + sRfCf) and Zel the cell's REL and CEL.
The chain's term is 4kT/Rf·\|Zf\|².
The op-amp's input-referred density comes from an ngspice .noise run of the op-amp alone as a follower on VCLAMP 1.65 V, biased from the gain bias generator, and is multiplied by the noise gain \|1 + Zf·(1/(Rs + Zel) + sCin)\|.
Cin is 125 fF: the gate of M1A from the EKV fit and the 40 fF Cf of the idle 1 GV/A path, which its divider grounds.
The terms are printed by the first command below, and the second holds the bench to them (tests/test_ac_noise_bench.py).

.. code-block:: sh

   PYTHONPATH=tests python3 -c "import tempfile, test_ac_noise_bench as t; f, e = t.opamp_noise(tempfile.mkdtemp()); print({k: round(1e3 * v, 4) for k, v in t.hand_sum(f, e).items()})"
   python3 -m pytest -q tests/test_ac_noise_bench.py -k hand_sum

The hand sum and the bench at typical and VCLAMP 1.65 V are compared below, in mV rms.

===================  ======  ======================================  ===========
Term                 Hand    Bench                                   Bench/hand
===================  ======  ======================================  ===========
Rs                   0.2341  0.2365 (``vn_rs_200m_v1p65_mv``)        1.010
Rf (chain)           0.1703  not printed alone
Op-amp               0.0246  not printed alone
Rf and op-amp        0.1721  0.1517 (``vn_pixel_200m_v1p65_mv``)     0.882
Total                0.2905  0.2810 (``vn_200m_mv``)                 0.967
===================  ======  ======================================  ===========

The Rs term reads 0.9 % high on the bench because the built chain's pole sits at 14.0 kHz against 14.5 kHz by design.
The pixel's part reads 12 % low although it also holds the gain bias generator, because the kit gives the chain's pfet_g5v0d10v5 devices about 0.7 of 4kT·gds at Vds = 0, where a resistor in thermal equilibrium has 4kT·gds.
With the chain's noise at 4kT/Rf, the total at typical would be about 0.30 mV, still well under the 0.56 mV limit.
The test holds the total within 15 % of the hand sum and the Rs part within 10 %: the gaps above come to about 5 %, while a factor of two, or a lost Rs or Rf term, moves the total by 19 % or more.

9 Gain spread at 1 GV/A
=======================

The gain_draw bench holds one pixel at 1 GV/A and VCLAMP 1.65 V behind the whole gain_bias, and reads OUT at rest and with 1 nA drawn out of and pushed into IN.
The gain of each step is taken against 1 GV/A.
Each sample also prints the parts of the gain: the servo's offset over dV, dV itself, the divider's ratio at the step, the pixel chain against the replica's mean chain, and the current of each replica chain.
``python3 -m cluster_clamp.sizing.gain_draw FOLDER`` takes the first 30 valid samples by seed and gives the systematic error and σ of each step and the σ of each part, as σ of ln.
The replica's chains are pooled about each sample's own mean, and the replica's share is one chain's σ over the root of four; the pixel chain's share is what the spread of its ratio to the replica leaves after the replica's share.
The draws were made with the commands below, at typical and at fast_cold.

.. code-block:: sh

   signoff sim signoff/clamp_sky130.toml gain_draw --corner typical --samples 34 --out build/gain_draw/typical
   signoff sim signoff/clamp_sky130.toml gain_draw --corner fast_cold --samples 34 --out build/gain_draw/fast_cold
   python3 -m cluster_clamp.sizing.gain_draw build/gain_draw/typical/spec/gain_draw
   python3 -m cluster_clamp.sizing.gain_draw build/gain_draw/fast_cold/spec/gain_draw

At typical three of the first 33 runs (seeds 10, 15 and 29) were void on an overflow of the xhigh body's expression and are left out; at fast_cold the first 30 runs were all valid.
Whether the void samples would have been the extremes of the draw is not known.
The results are given below, in %.

=============================  ========  =========  ========
Figure                         typical   fast_cold  split
=============================  ========  =========  ========
systematic, step out of IN     +2.12     −12.83
systematic, step into IN       +3.24     −12.05
σ, step out of IN              7.81      7.97
σ, step into IN                8.04      8.19
systematic + 3σ                27.36     36.73      10
pixel chain                    6.04      7.15       2.7
replica, four chains           3.78      4.54       0.7
divider ratio                  1.00      0.99       0.9
servo offset over dV           0.94      1.03       0.4
dV string                      0.78      0.80
one replica chain              7.57      9.08
=============================  ========  =========  ========

The gain misses the 10 % limit by 17.4 % at typical and 26.7 % at fast_cold, and every part is over its share of the split.
The chain is the first cut, whose cells the chain study put at 22 % each, and the chain sizing that follows is meant to bring the pixel chain to 2.7 % and the replica to sixteen chains.
The chain study predicted 7.61 % for the pixel chain and 3.81 % for a four-chain replica at 27 °C; the draw reads 6.0 % and 3.8 %.
The fast_cold systematic error is the xhigh corner of dV (Section 3), and the servo's 0.94 % is an offset σ of about 1.2 mV against the 0.5 mV that the split allows.
dV has no share in the split, because the plan takes dV from a pin; here its string of eight 25 kΩ units adds 0.78 %.

The gain without mismatch is checked against its own parts by tests/test_gain_draw.py: at typical the step out of IN reads +0.62 %, and the divider's ratio (8.0037) times the pixel chain (125.7 MΩ) gives +0.61 %. The switch to DTOP, which carries the divider's current, took another +0.56 % at 2/0.5 um, and at 21/0.5 um under 0.1 % (design review L4). The draw above was made with the 2/0.5 um switch.

10 Supply and temperature extremes
==================================

10.1 Runs
---------

The specification holds the margin, bandwidth, noise and supply current rows, and the clamp error without mismatch, at 3.0 V and 3.6 V and at −40 °C and 85 °C at each process corner.
signoff replaces each corner's own supply and temperature by these four combinations, so every such row runs at twelve points, and the slow_hot and fast_cold corners' own points are two of them.
The typical corner's own point (3.3 V, 27 °C) is not run by the rows.
The figures below come from ``signoff run signoff/clamp_sky130.toml`` on the schematic at commit 4ab93fc, whose logs lie in build/signoff/clamp_sky130/spec/BENCH/CORNER_temp_T_vdd_V/run.log.
``signoff sim signoff/clamp_sky130.toml BENCH --corner CORNER --samples 0`` runs the four points of one corner.
That run ended SIGNOFF OPEN with drc 27/27, lvs 54/54, pex 27/27 and faults 5/5.

10.2 Figures
------------

The table below gives, at each point, the least phase margin of each gain over its six cases, the least bandwidth over VCLAMP 1.0, 1.65 and 2.3 V, the output noise at VCLAMP 1.65 V, the highest supply current over the gains and the highest clamp error over the gains.
Margins are in degrees, bandwidths in kHz, noise in mV rms, supply current in µA and clamp error in µV.

=========  ===  ===  =====  =======  =====  =====  =======  =====  =====  =====
Corner     °C   V    pm 2M  pm 200M  pm 1G  bw 2M  bw 200M  noise  idd    error
=========  ===  ===  =====  =======  =====  =====  =======  =====  =====  =====
typical    -40  3    76.7   85.6     87.7   53.6   14.24    0.244  12.17  20.1
typical    -40  3.6  76.9   85.6     87.7   53.6   14.25    0.244  12.25  11.3
typical    85   3    65.5   81.0     85.1   53.7   14.03    0.309  10.27  26.8
typical    85   3.6  65.5   81.0     85.1   53.7   14.04    0.309  10.28  5.1
slow_hot   -40  3    59.5   90.9     91.7   41.5   10.02    0.264  11.59  22.6
slow_hot   -40  3.6  55.5   91.0     91.7   41.5   9.99     0.264  11.67  14.2
slow_hot   85   3    75.3   85.2     88.0   41.5   10.52    0.334  9.97   30.8
slow_hot   85   3.6  75.4   85.4     88.0   41.5   10.53    0.334  9.98   6.1
fast_cold  -40  3    65.4   80.3     83.9   71.4   19.55    0.220  12.81  18.0
fast_cold  -40  3.6  65.5   80.3     83.9   71.4   19.56    0.219  12.91  9.2
fast_cold  85   3    55.0   76.8     82.5   71.7   19.38    0.277  10.59  23.6
fast_cold  85   3.6  55.0   76.8     82.5   71.7   19.38    0.277  10.60  4.5
=========  ===  ===  =====  =======  =====  =====  =======  =====  =====  =====

The worst figure of each row and the point where it occurs are listed below, as signoff reports them.

============================  ============  ================================  ==========
Row                           Worst         Point                             Limit
============================  ============  ================================  ==========
pm_2m                         54.96°        fast_cold, 85 °C, 3.0 V           ≥ 45°
pm_200m                       76.75°        fast_cold, 85 °C, 3.0 V           ≥ 45°
pm_1g                         82.46°        fast_cold, 85 °C, 3.6 V           ≥ 45°
bw_2m                         41.45 kHz     slow_hot, −40 °C, 3.6 V           ≥ 10 kHz
bw_200m                       9.989 kHz     slow_hot, −40 °C, 3.6 V           ≥ 10 kHz
noise_200m                    0.3342 mV     slow_hot, 85 °C, 3.0 V            ≤ 0.56 mV
idd_2m, idd_200m              12.08 µA      fast_cold, −40 °C, 3.6 V          ≤ 16 µA
idd_1g                        12.91 µA      fast_cold, −40 °C, 3.6 V          ≤ 16 µA
clamp_error_2m_extremes       0.02981 mV    slow_hot, 85 °C, 3.0 V            ≤ 10 mV
clamp_error_200m_extremes     0.02984 mV    slow_hot, 85 °C, 3.0 V            ≤ 10 mV
clamp_error_1g_extremes       0.03078 mV    slow_hot, 85 °C, 3.0 V            ≤ 10 mV
============================  ============  ================================  ==========

The planted faults are judged at the same points.
With Cps at a quarter, pm_2m falls to 22.3° at fast_cold, 85 °C, 3.0 V and below 45° at all twelve points.
With the tail at twice its width, idd_2m reads 18.12 µA at fast_cold, −40 °C, 3.6 V and exceeds 16 µA at ten of the twelve points, from 15.70 µA upward.

10.3 Repairs and misses
-----------------------

The first run of the extremes, with the earlier compensation (Cps 2.50 pF, Rps 45.8 kΩ), found three faults of the pixel that the three corners had hidden.
The 2 MV/A margin fell to 33.5° to 38.0° unloaded at VCLAMP 1.65 V and 2.3 V at slow_hot and −40 °C, with the crossover near 15 MHz, because the cold input pair's gm and the high xhigh corner of Rps lift the loop gain above the Rps zero over unity (design review S2).
It also fell to 43.9° to 44.3° with 5 pF on OUT at fast_cold and 85 °C, with the crossover near 1.6 MHz.
A lower Rps cures the first case and costs margin in the second, which a larger Cps buys back, so Rps is now 1.75/gm4 (40.1 kΩ) and Cps 4.50 pF (Op-amp sizing on SKY130 and SG13G2, Section 5).
The loop run at typical, −40 °C, 3.6 V was void, because every try of its 2 MV/A unloaded case at VCLAMP 1.0 V either strayed or left CEL partly charged through ngspice's 10 µs transient operating point; the loop bench's last try now runs that transient op for 10 ms, which recovered the case (70.1°) in a run of the earlier compensation, and with the new one the case converges on its first try and reads 109.8°.

One row misses on the schematic and stands in signoff/pending as item bw_200m/schematic.
The 200 MV/A bandwidth reads 9.989 kHz at slow_hot, −40 °C, 3.6 V and VCLAMP 1.0 V, and 10.02 kHz at 3.0 V, as the first run of the extremes found (9.93 kHz then).
This point is the slow and cold crossing at VCLAMP 1.0 V, where the chain's gates sit under 4 UT and the 200 MV/A gain fails far above its target (Section 3), so the bandwidth falls with the gain.
There the ac bench reads 296.6 MΩ at 200 MV/A and 1.664 GΩ at 1 GV/A, against 230.4 MΩ at 200 MV/A at VCLAMP 1.65 V, in ``signoff run signoff/clamp_sky130.toml`` at commit 55b3111, whose netlists are those of 4ab93fc (``build/signoff/clamp_sky130/spec/ac/slow_hot_temp_-40_vdd_3.6/run.log``).
A reference for dV is meant to take out the part of the chain's corner that follows the xhigh sheet, and does not remove that floor.

The dc bench found a valid operating point at every extreme, including slow_hot, 85 °C, 3.6 V, where the first run of the extremes had found none.
Three of its twelve runs retried a sweep (slow_hot, −40 °C, 3.6 V, typical, −40 °C, 3.6 V and typical, 85 °C, 3.0 V), and each retry now runs at the gain of the figure it prints (Section 5).

10.4 Run time
-------------

Every ngspice run takes one thread, so its time from start to end stands for its CPU time.
The runs of this sign-off shared eight cores with other work, so the times below, each summed over a bench's runs, are somewhat high.

===========================  ======  ========
Bench and use                Runs    Time (s)
===========================  ======  ========
dc, 30-sample draws          90      3342
dc, extremes                 12      311
loop, extremes               12      704
ac, extremes                 12      394
noise, extremes              12      182
pm_2m under the Cps fault    12      1166
idd_2m under the tail fault  12      547
dc, 0.1 V sweep at typical   1       145
===========================  ======  ========

The spec stage took 4933 s of simulation and the two faults 1713 s, against about 2680 s for the spec stage when the rows ran at the three corners alone.
The whole sign-off run used 97.5 CPU-minutes, pytest about 7 and the chain bench 1, so one kit needs about 106 CPU-minutes and two kits with benches of the same cost about 210, against the 120 that 60 minutes on 2 cores give (design review P11).
One kit fits on 2 cores only if nearly every stage runs in parallel, and two kits do not fit.
Most of the time is the dc draw, whose runs retry and overflow (Section 5), so runs that converge on their first try, as the repairs of the pixel benches are to give, are the first saving.
The 0.1 V sweep is not run by sign-off.

11 Rows against their limits
============================

Every row that the schematic can be held to is met at the twelve supply and temperature extremes, or in the draws at typical, slow_hot and fast_cold where their runs are valid, except the 200 MV/A bandwidth at slow_hot and −40 °C, and the binding rows stay open in signoff/pending until the pixel is laid out and extracted.
The rows that miss or hold with little to spare are listed below.

======================  ==============================================================================
Row or figure           State
======================  ==============================================================================
clamp_error_*           25 of 90 sample runs void (Section 5); the valid ones are 3.12 mV or less
bw_200m                 9.989 kHz at slow_hot, −40 °C, 3.6 V and VCLAMP 1.0 V on the schematic, under the limit (Section 10)
pm_2m                   54.96° at fast_cold, 85 °C, 3.0 V, 10° to spare for extraction (Section 10)
pixel_area              not laid out; the sizing code's estimate is 9403.8 um² against 9200 um²
1 GV/A gain spread      27.4 % at typical and 36.7 % at fast_cold against 10 % (Section 9)
1 GV/A gain at corners  +16.0 % at slow_hot and −13.7 % at fast_cold at VCLAMP 1.65 V without mismatch, from dV (Section 3)
crossings               failing: at ss, −40 °C and VCLAMP 1.0 V the 1 GV/A and 200 MV/A gains are far above target and depend on the signal's size, from the chain's floor; with the extracted feedback network the 2 MV/A margin is under 45° at ff with res and cap high, −40 °C, 3.0 V, VCLAMP 2.3 V and OUT unloaded
200 MV/A input range    at VCLAMP 1.65 V a current of 5 nA into IN fails: OUT saturates at ground and IN leaves VCLAMP; 1 nA either way holds; the chain's lowest gate reaches 4 UT at 3.58 nA into IN at typical (SKY130 feedback chain study, Section 6)
loop model              its margins agree with the loop bench at typical only (Section 6.4)
======================  ==============================================================================
