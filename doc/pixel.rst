===================================
SKY130 pixel schematic
===================================

1 Design
========

The pixel is a transimpedance amplifier that holds the electrode node IN at VCLAMP and returns the electrode current through a switched feedback network, so that OUT = VCLAMP − Ie·Rf at low frequency.
It is built in designs/clamp.toml as three blocks that write their netlists from the description and the sizes of ``python3 -m cluster_clamp.sizing.opamp``: opamp, gain_bias and clamp_pixel (cluster_clamp/blocks/).
None of the three is laid out yet, so each stands in signoff/clamp_sky130.toml with ``layout = ""``, and ``signoff run`` holds the schematic of clamp_pixel to every row of the specification (items ROW/schematic) at typical, slow_hot and fast_cold.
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
mim_cps              Cps                         2.50 pF, equal pieces on one met3 plate
poly_resistor_rps    Rps                         45.8 kΩ res_xhigh_po, in series with Cps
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
dV is IDV times the xhigh sheet resistance, so with an ideal IDV the 200 MV/A and 1 GV/A targets follow the kit's resistor corner: the gain_draw bench without mismatch reads dV 124.9 mV at typical, 143.5 mV at slow_hot and 106.2 mV at fast_cold, and the 1 GV/A gain +1.2 %, +16.0 % and −13.7 % (step out of IN).
The reference must therefore supply IDV in inverse proportion to an xhigh resistor, as a reference voltage across one does, so that dV becomes a resistor ratio times that voltage; this is listed in signoff/pending under gain_bias.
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

The dc bench sweeps VCLAMP in 0.1 V steps in its run without mismatch, and at 1.0, 1.65 and 2.3 V in each of the 30 fixed-seed samples of the clamp error rows, where the offset and the headroom show.
The clamp error is the largest \|V(IN) − VCLAMP\| of a sweep, and the supply current the largest current into the pixel's VDD pin, which carries the op-amp and the chain's followers and sinks.
The figures of the run without mismatch are given below.

=========================  ===========  ===========  ===========
Figure                     typical      slow_hot     fast_cold
=========================  ===========  ===========  ===========
``clamp_error_2m_mv``      0.00871147   0.0298061    0.00917546
``clamp_error_200m_mv``    0.00870996   0.0298061    0.00917546
``clamp_error_1g_mv``      0.00866252   0.0307857    0.0091201
``idd_2m_ua``              10.3176      9.89846      12.0765
``idd_200m_ua``            10.3177      9.89846      12.0765
``idd_1g_ua``              10.4954      9.9677       12.9121
``vbc_least_200m``         0.765343     0.652789     0.904696
``vbc_least_1g``           0.787574     0.678775     0.925244
=========================  ===========  ===========  ===========

The worst clamp error of the valid samples of the draw is 2.99 mV at typical, 3.12 mV at slow_hot and 2.79 mV at fast_cold, at every gain alike, against the 10 mV limit.
Eight of the 90 sample runs are void, because ngspice stopped on an overflow of an xhigh body's expression during gmin stepping (fast_cold seeds 10, 13, 21 and 25, slow_hot seeds 8 and 18, typical seeds 18 and 23), so signoff counts the clamp error rows as not measured; they stand in signoff/pending as items clamp_error_*/schematic.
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
Every operating point starts again from zero by gmin stepping, so a point that fails is tried again with other stepping, first the fixed gmin ladder and then source stepping.
A case that fails all three tries prints an error and ends the run.
The electrode check rejects the points that ngspice reaches through its transient operating point, where CEL is left partly charged.

6.2 Runs
--------

The figures below come from the whole sign-off run, ``signoff run signoff/clamp_sky130.toml``, which runs the bench on the schematic at each corner and leaves each log in build/signoff/clamp_sky130/spec/loop/CORNER/run.log.
One corner alone is run with ``signoff sim signoff/clamp_sky130.toml loop --corner CORNER``, in under a minute on one core.
A try that strays prints its line in the log, so the number of tries each case took can be read there.

6.3 Phase margin
----------------

The phase margin of each case is given below, in degrees, as the bench prints it.

==============================  =======  ========  =========
Figure (deg)                    typical  slow_hot  fast_cold
==============================  =======  ========  =========
``pm_2m_v1p0_5pf_deg``          58.0215  63.0338   53.3033
``pm_2m_v1p0_unloaded_deg``     95.6875  101.777   86.2433
``pm_2m_v1p65_5pf_deg``         58.4569  63.0796   53.9484
``pm_2m_v1p65_unloaded_deg``    86.5337  94.2736   72.1607
``pm_2m_v2p3_5pf_deg``          58.2717  63.1624   53.8887
``pm_2m_v2p3_unloaded_deg``     83.0285  93.2411   68.395
``pm_200m_v1p0_5pf_deg``        76.3432  79.4479   73.8556
``pm_200m_v1p0_unloaded_deg``   98.248   99.7911   97.7417
``pm_200m_v1p65_5pf_deg``       74.5579  77.6737   70.8996
``pm_200m_v1p65_unloaded_deg``  98.4893  99.5371   97.6104
``pm_200m_v2p3_5pf_deg``        74.6615  78.213    70.9621
``pm_200m_v2p3_unloaded_deg``   98.7271  99.1084   97.9572
``pm_1g_v1p0_5pf_deg``          78.3572  80.9177   76.2148
``pm_1g_v1p0_unloaded_deg``     96.5271  97.731    96.0074
``pm_1g_v1p65_5pf_deg``         77.8902  80.7116   74.6843
``pm_1g_v1p65_unloaded_deg``    96.9975  98.0873   96.2242
``pm_1g_v2p3_5pf_deg``          78.007   81.3176   74.7245
``pm_1g_v2p3_unloaded_deg``     97.1539  97.8855   96.4348
==============================  =======  ========  =========

The crossover frequency of each case, at the crossing that sets its margin, is given below in kHz.

==============================  =======  ========  =========
Figure (kHz)                    typical  slow_hot  fast_cold
==============================  =======  ========  =========
``fc_2m_v1p0_5pf_khz``          1718.97  1410.9    2212.58
``fc_2m_v1p0_unloaded_khz``     5704.13  4644.54   7713.5
``fc_2m_v1p65_5pf_khz``         1823.43  1484.65   2392.32
``fc_2m_v1p65_unloaded_khz``    7200.15  5584.09   10346.3
``fc_2m_v2p3_5pf_khz``          1862.64  1484.13   2451.03
``fc_2m_v2p3_unloaded_khz``     7492.11  5522.32   10802
``fc_200m_v1p0_5pf_khz``        485.208  402.681   619.66
``fc_200m_v1p0_unloaded_khz``   533.527  437.428   696.367
``fc_200m_v1p65_5pf_khz``       541.744  441.463   704.668
``fc_200m_v1p65_unloaded_khz``  605.875  485.003   809.457
``fc_200m_v2p3_5pf_khz``        549.32   423.793   718.409
``fc_200m_v2p3_unloaded_khz``   615.735  464.981   828.03
``fc_1g_v1p0_5pf_khz``          416.509  344.32    525.385
``fc_1g_v1p0_unloaded_khz``     444.961  364.459   568.721
``fc_1g_v1p65_5pf_khz``         444.247  360.469   581.629
``fc_1g_v1p65_unloaded_khz``    477.927  383.116   638.051
``fc_1g_v2p3_5pf_khz``          448.82   345.665   591.349
``fc_1g_v2p3_unloaded_khz``     483.418  367.807   649.838
==============================  =======  ========  =========

The specification's figures are the least margin of each gain over its six cases, given below in degrees against the limit of 45°.

===============  =======  ========  =========
Figure (deg)     typical  slow_hot  fast_cold
===============  =======  ========  =========
``pm_2m_deg``    58.0215  63.0338   53.3033
``pm_200m_deg``  74.5579  77.6737   70.8996
``pm_1g_deg``    77.8902  80.7116   74.6843
===============  =======  ========  =========

Every case holds 45° at every corner.
The least margin is 53.3° at fast_cold, 2 MV/A, VCLAMP 1.0 V and 5 pF on OUT.
At 2 MV/A the 5 pF load sets the margin at every corner, and the unloaded margin falls as VCLAMP rises, to 68.9° at fast_cold and VCLAMP 2.3 V.

6.4 Second opinion
------------------

The bench is compared with the loop model of the sizing code (``cluster_clamp.sizing.opamp.margin``) at 2 MV/A with 5 pF on OUT, the case that sets Cps in the model.
The model has no VCLAMP, so the bench's case at VCLAMP 1.65 V stands against it.
The model's figures below are for the sizes that ``cluster_clamp.sizing.opamp.size`` computes from the committed fit, and the bench's are those of Section 3.

==========  ==================  ==================  ======================  ======================
Corner      Model margin        Bench margin        Model crossover         Bench crossover
==========  ==================  ==================  ======================  ======================
typical     61.30°              58.46°              1829 kHz                1823 kHz
slow_hot    55.81°              63.09°              1508 kHz                1485 kHz
fast_cold   69.36°              53.96°              2479 kHz                2392 kHz
==========  ==================  ==================  ======================  ======================

The crossovers agree within 4 % at every corner, while the margins agree only at typical.
The model has its least margin at slow_hot and the bench at fast_cold, and the model is 15.4° above the bench at fast_cold.
The cause has not been looked into.
The model keeps Rps and Rph at one value over the corners, while the bench's xhigh poly follows the kit's resistor corners, so those two values are one place to look.

tests/test_loop_bench.py holds the comparison at typical, where the bench runs the one case through its ``only_gain``, ``only_vclamp`` and ``only_load`` switches.
The phantom zero flattens the phase near the crossover, so a factor of 2 in the model's loop gain changes its margin by less than 3° (64.20° at half, 62.70° at twice).
The same factor moves the crossover to 1124 kHz and 2996 kHz, 0.61 and 1.64 times its value.
The test therefore holds the crossover within 25 %, which a factor of 2 either way fails, and the margin within 6°.
A quarter of Cps takes 15° or more off the model's margin, so the 6° bound still catches a fault in the compensation.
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
The figures come from the whole sign-off run, ``signoff run signoff/clamp_sky130.toml``, whose logs are build/signoff/clamp_sky130/spec/ac/CORNER/run.log; ``signoff sim signoff/clamp_sky130.toml ac --corner CORNER`` runs one corner.

The transimpedance of each gain and VCLAMP is given below, in MΩ.

======================  =========  =========  =========
Figure                  typical    slow_hot   fast_cold
======================  =========  =========  =========
``zt_2m_v1p0_mohm``     2.00071    2.30099    1.70026
``zt_2m_v1p65_mohm``    2.00121    2.30434    1.70009
``zt_2m_v2p3_mohm``     2.00392    2.3037     1.70181
``zt_200m_v1p0_mohm``   205.053    235.351    181.125
``zt_200m_v1p65_mohm``  202.672    233.922    171.518
``zt_200m_v2p3_mohm``   202.506    234.241    171.168
``zt_1g_v1p0_mohm``     1027.93    1178.01    925.062
``zt_1g_v1p65_mohm``    1019.25    1177.37    864.875
``zt_1g_v2p3_mohm``     1022.49    1175.98    866.349
======================  =========  =========  =========

The −3 dB bandwidth of each gain and VCLAMP is given below, in kHz.
``bw_2m_khz`` and ``bw_200m_khz``, the figures of the bw_2m and bw_200m rows, are printed once for each VCLAMP, at 1.0, 1.65 and 2.3 V in that order, and signoff holds each value to 10 kHz.

======================  ===========================  ===========================  ===========================
Figure                  typical                      slow_hot                     fast_cold
======================  ===========================  ===========================  ===========================
``bw_2m_v1p0_khz``      53.5511                      41.4742                      71.284
``bw_2m_v1p65_khz``     53.5538                      41.4808                      71.2731
``bw_2m_v2p3_khz``      53.5696                      41.5013                      71.2911
``bw_2m_khz``           53.5511, 53.5538, 53.5696    41.4742, 41.4808, 41.5013    71.284, 71.2731, 71.2911
``bw_200m_v1p0_khz``    14.885                       11.135                       20.3203
``bw_200m_v1p65_khz``   13.9759                      10.4516                      19.34
``bw_200m_v2p3_khz``    13.9859                      10.4491                      19.3668
``bw_200m_khz``         14.885, 13.9759, 13.9859     11.135, 10.4516, 10.4491     20.3203, 19.34, 19.3668
``bw_1g_v1p0_khz``      3.28703                      2.46411                      4.32107
``bw_1g_v1p65_khz``     3.28714                      2.45393                      4.54676
``bw_1g_v2p3_khz``      3.29032                      2.45004                      4.55512
======================  ===========================  ===========================  ===========================

No gain peaks: the highest \|Z\| of every sweep is its 1 Hz value, as the table below shows.

===================  =======  ========  =========
Figure               typical  slow_hot  fast_cold
===================  =======  ========  =========
``peak_2m_v1p0``     1        1         1
``peak_2m_v1p65``    1        1         1
``peak_2m_v2p3``     1        1         1
``peak_200m_v1p0``   1        1         1
``peak_200m_v1p65``  1        1         1
``peak_200m_v2p3``   1        1         1
``peak_1g_v1p0``     1        1         1
``peak_1g_v1p65``    1        1         1
``peak_1g_v2p3``     1        1         1
===================  =======  ========  =========

The least 200 MV/A bandwidth is 10.45 kHz, at slow_hot and VCLAMP 1.65 V, 4.5 % above the limit.
At 200 MV/A the bandwidth at VCLAMP 1.0 V reads about 7 % above that at 1.65 V and 2.3 V at every corner.
The chain's devices sit a few microvolts from Vds = 0, and the kit's charge model changes with the sign of their Vds, which differs between these ops.
In a run of an earlier build of the same circuit, the typical point at VCLAMP 1.0 V read 13.62 kHz when the looser tolerances of the dc bench gave the other sign, so the 200 MV/A bandwidth carries about 7 % of model uncertainty.
The transimpedance at 200 MV/A and 1 GV/A follows the chain's bias from the gain bias generator on the bench: 233.9 MΩ and 1.177 GΩ at slow_hot, 171.5 MΩ and 864.9 MΩ at fast_cold, at VCLAMP 1.65 V, mostly the xhigh corner of dV (Section 3).

8 Output noise
==============


The noise bench, benches/noise.sp, holds the same pixel, electrode and load at 200 MV/A and runs ngspice .noise at OUT with the test current source on IN as the input, from 1 Hz to 10 kHz at 20 points a decade.
``vn_200m_mv``, the figure of the noise_200m row, is ngspice's integrated output noise at VCLAMP 1.65 V.
The bench also integrates the spectrum itself and stops unless the two agree within 2 %, unless every point of the spectrum is a positive number, and unless the noise run's own transimpedance at 1 Hz lies within a factor of two of 200 MV/A.
A fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, so these checks also stop the bench when such a device leaves a nan.
``vn_rs_200m_*`` is the part of RS, and ``vn_pixel_200m_*`` the square root of the total less the squares of the RS and REL parts, which holds the pixel and the gain bias generator.
The figures come from the same sign-off run (build/signoff/clamp_sky130/spec/noise/CORNER/run.log).

The integrated output noise and its parts are given below, in mV rms from 1 Hz to 10 kHz.

==========================  ========  ========  =========
Figure                      typical   slow_hot  fast_cold
==========================  ========  ========  =========
``vn_200m_mv``              0.280608  0.333767  0.219217
``vn_200m_v1p0_mv``         0.285533  0.339274  0.230186
``vn_200m_v1p65_mv``        0.280608  0.333767  0.219217
``vn_200m_v2p3_mv``         0.280438  0.333969  0.218865
``vn_rs_200m_v1p0_mv``      0.24074   0.289728  0.192766
``vn_rs_200m_v1p65_mv``     0.236161  0.284768  0.181939
``vn_rs_200m_v2p3_mv``      0.235988  0.285137  0.181587
``vn_pixel_200m_v1p0_mv``   0.153536  0.176533  0.125805
``vn_pixel_200m_v1p65_mv``  0.151555  0.174088  0.122288
``vn_pixel_200m_v2p3_mv``   0.151509  0.173872  0.122179
==========================  ========  ========  =========

The noise_200m row holds with 0.23 mV to spare at its worst corner, slow_hot.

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
Rs                   0.2341  0.2362 (``vn_rs_200m_v1p65_mv``)        1.009
Rf (chain)           0.1703  not printed alone
Op-amp               0.0246  not printed alone
Rf and op-amp        0.1721  0.1516 (``vn_pixel_200m_v1p65_mv``)     0.881
Total                0.2905  0.2806 (``vn_200m_mv``)                 0.966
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

The gain without mismatch is checked against its own parts by tests/test_gain_draw.py: at typical the step out of IN reads +1.17 %, and the divider's ratio (8.0037) times the pixel chain (125.7 MΩ) gives +0.61 %, the rest being the drop of the switch to DTOP, which carries the divider's current (design review L4).

10 Rows against their limits
============================

Every row that the schematic can be held to is met at typical, slow_hot and fast_cold where its runs are valid, and the binding rows stay open in signoff/pending until the pixel is laid out and extracted.
The rows that miss or hold with little to spare are listed below.

======================  ==============================================================================
Row or figure           State
======================  ==============================================================================
clamp_error_*           8 of 90 sample runs void on an ngspice overflow; the valid ones are 3.12 mV or less
bw_200m                 10.45 kHz at slow_hot and VCLAMP 1.65 V on the schematic, 4.5 % above the limit; extraction adds the chain's wiring to Cf
pixel_area              not laid out; the sizing code's estimate is 9403.8 um² against 9200 um²
1 GV/A gain spread      27.4 % at typical and 36.7 % at fast_cold against 10 % (Section 9)
1 GV/A gain at corners  +16.0 % at slow_hot and −13.7 % at fast_cold without mismatch, from dV (Section 3)
loop model              its margins agree with the loop bench at typical only (Section 6.4)
======================  ==============================================================================
