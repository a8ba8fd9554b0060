Detailed results
================

The figures below come from the CI run of commit ecbcd90 on 2026-12-25
(``.ci/run`` on a clean clone with an empty HOME, which runs ``signoff run`` on
both configurations), unless a section names another run. The rows, their
limits and worst cases stand in the results table (spelter_trip, Results); this
document gives the figures behind them.

What the benches simulate
-------------------------

In every bench the core (ctscore) is the drawn layout, extracted with
capacitance only and with each finger's sa and sb, and the kit's cells of the
front end and the top level (inv_1, buf_1, and2_1, buf_2, clkbuf_1) are the
kit's layouts, extracted. The sample-and-hold (sh) and the comparator (schmitt)
are simulated from their SPICE netlists with estimated wire loads and without
sa/sb (they are not drawn yet); so signoff reports each of these rows as "met
on the schematic". The column "not extracted" names those cells for each row.
The sequencer is co-simulated as its gate netlist in the function runs and is
the routed netlist of kit cells, with the flow's wire capacitance, in the
supply-current runs (Whole-circuit simulation, below).

Rising trips by corner
----------------------

Rising trips by corner (C, from the same run, core extracted):

========  ==============  ==============  ==============  ==============
corner    TSEL=0, 1.62 V  TSEL=0, 1.98 V  TSEL=1, 1.62 V  TSEL=1, 1.98 V
========  ==============  ==============  ==============  ==============
tt        74.77           75.23           99.77           100.23
ss_cold   77.11           77.58           102.11          102.58
ff_hot    72.42           73.36           96.95           97.89
fs_cold   84.14           84.61           111.02          111.48
sf_hot    65.86           66.33           88.98           89.45
========  ==============  ==============  ==============  ==============

At tt both trips lie within 0.25 C of 75 C and 100 C at both supply ends. The
highest trip at TSEL=0, 84.61 C (fs_cold, 1.98 V), keeps 5.39 C to the window's
top edge and the lowest, 65.86 C (sf_hot, 1.62 V), 5.86 C to its bottom; at
TSEL=1 the highest, 111.48 C (fs_cold, 1.98 V), keeps 3.52 C and the lowest,
88.98 C (sf_hot, 1.62 V), 3.98 C. The process spread follows the NMOS
threshold, as on the earlier core (``make vth-step``, R3 in Design review,
First round).

Diffusion length
----------------

The kit's models carry the BSIM4 diffusion-length stress terms (reference
3 um). Every active finger of M1 to M7 sits in continuous diffusion between
dummies, with each outer gate edge 3.0 um from the diffusion's end, and every
netlist that a bench simulates states each device's sa and sb as drawn: the
schematic by hand, the extracted core by ``tools/lodnet.py``, which measures
them on the GDS.

The ``lod`` bench finds the DC fold of the open-loop core (VG forced, RESETB
high, ``tools/fold.py``) on the extracted netlist as it is and with every sa,
sb and sd removed, which the models take as their reference geometry. From the
same CI run:

.. list-table::
   :header-rows: 1

   * - corner
     - DC fold TSEL=0, as drawn / reference
     - shift
     - DC fold TSEL=1, as drawn / reference
     - shift
   * - tt
     - 74.245 / 74.699
     - 0.454
     - 98.976 / 99.501
     - 0.526
   * - ss_cold
     - 75.730 / 76.184
     - 0.454
     - 100.622 / 101.150
     - 0.529
   * - ff_hot
     - 72.517 / 72.981
     - 0.464
     - 97.082 / 97.608
     - 0.526
   * - fs_cold
     - 83.073 / 83.533
     - 0.461
     - 109.987 / 110.581
     - 0.594
   * - sf_hot
     - 65.416 / 65.865
     - 0.449
     - 89.122 / 89.617
     - 0.495

The drawn lengths lower the fold by 0.45 to 0.59 C, within the project's 1 C
(lod_shift rows): the outer edges sit at the reference, and only the inner edge
of a finger in a pair (4.29 um) lies farther out. The sampled rising trip lies
0.5 to 1.5 C above the DC fold (the time the collapse takes within seven
cycles).

Each active device as drawn, measured on the GDS by ``tools/lodnet.py`` (um; a
pair is two fingers with a shared middle column, each finger 3.0 um from the
diffusion's end on its outer side and 4.29 um on its inner side):

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - devices
     - fingers
     - SA
     - SB
     - sd
   * - M1A, M1B, M2A, M2B (PMOS pairs, 15 um fingers)
     - 2 each
     - 3
     - 3
     - 0.29
   * - M3 (pair, 22.75 um fingers, VB in the middle)
     - 2
     - 3
     - 3
     - 0.29
   * - M4 (pair, 20 um fingers, VC in the middle)
     - 2
     - 3
     - 3
     - 0.29
   * - M5A1 to M5D2 (6.25 um fingers, one of a pair each)
     - 1 each
     - 3
     - 4.29
     -
   * - M6A to M6L (pairs, 6.25 um fingers, VC in the middle)
     - 2 each
     - 3
     - 3
     - 0.29
   * - M7A (0.5 x 10 um)
     - 1
     - 3
     - 13.69
     -
   * - M7B (0.5 x 10.4 um)
     - 1
     - 13.29
     - 3
     -
   * - MS5, MS7, MIN, MIP, MR1A to MR1C, MR2, MR3 (switches, inverter, reset
       chain)
     - 1 each
     - 0.29
     - 0.29
     -

The same figures stand in ``cells/ctscore.spice``. The switches, the inverter
and the reset chain sit on their own islands and do not set the trip.

Headroom at the trip
--------------------

M6's drain sits lowest at the hot trip, where VB is least. The
``headroom_trip`` bench finds each rising trip and reads the least
Vds - 4kT/q over M1 to M6 at the SAMPLE instant of a settled period 1 C below
it. The design aims at 50 mV over 4kT/q there (design review R7, D1). From the
same CI run, core extracted (mV):

========  ==============  ==============  ==============  ==============
corner    TSEL=0, 1.62 V  TSEL=0, 1.98 V  TSEL=1, 1.62 V  TSEL=1, 1.98 V
========  ==============  ==============  ==============  ==============
tt        104.9           112.0           73.2            81.2
ss_cold   103.4           112.4           69.8            80.9
ff_hot    100.9           99.9            79.3            75.8
fs_cold   114.2           122.0           78.9            88.8
sf_hot    86.6            95.5            74.8            78.9
========  ==============  ==============  ==============  ==============

The least is 69.8 mV (TSEL=1, ss_cold, 1.62 V), above the 50 mV aim at every
corner (55.9 mV on the earlier core).

Model
-----

The ``model`` bench fits the real-number model (``model/spelter_trip.sv``) at
each corner from block simulations of the same corner and compares the model's
rising trip, found in Icarus by the same bisection, with the transistors' own.
The stack's offset and M7's beta are fitted for each K, since K = 12 runs M5 at
four times the density and M7 at twice the length (at tt the fit gives
beta7_k12 / beta7_k3 = 0.50). In the CI run the model's rising trip landed on
the same step of the search as the transistors' at every corner and both TSEL
but ff_hot, where it lay one step (0.47 C) lower at both TSEL; the rows allow
2 C. At tt and 27 C the model's supply current is 284.0 nA (TSEL=0) and
394.0 nA (TSEL=1), 0.927 and 1.045 of the whole circuit's (306.6 and 377.1 nA
in the bench's own whole-circuit transients). With RST_N high from the start and
asserted 1 us later for three cycles, none of the model's 16 loads a corner (four
after VALID at 27 C and at 5 C above its own rising trip, each TSEL) read wrong at
any corner (own row model_late_reset, CI run of ed834ff).

Sequencer
---------

SAMPLE reaches the hold switches through an AND gate with CLEAR's inverse, so
the sample switch opens only once the clear switch is off.

The sequencer's bench (``tb/seq_tb.sv``) drives the front end's real-number
model in place of a free comparator: it releases RST_N at each of the eight
phases and inside a clock edge, changes TSEL in each cycle, and ramps the
temperature across both trips with TSEL changed between them both ways. It
checks the width and order of RESET, CLEAR and SAMPLE, OVT against CMP at each
load and against the model's trip, VALID, and that no output is unknown after
reset. It runs at RTL in sign-off and at RTL and gate level in ``make tests``.

The stock OpenROAD flow routes the synthesised netlist (``flow/run.sh``,
sky130hd, ``CORNERS = slow fast``), and OpenSTA then times the routed design
with one corner's Liberty loaded at a time and a 5 % derate. The flow's own
``make lvs`` is left out, because as installed its deck can't read a resistor
of the cells' CDL. The routed netlist adds a clock tree and hold buffers to the
synthesised cells, which the whole-circuit SPICE benches do not simulate.

Whole-circuit simulation
------------------------

The whole circuit runs in ngspice with every analog block and every kit cell
between the sequencer and the blocks as transistors. The sequencer runs one of
two ways (``tools/wholecircuit.py``):

- Co-simulated, for every row about function: ``whole`` (function_cold,
  function_hot), ``startup``, ``near``, ``whole_trip``, and the review deck
  ``tsel_step``. The synthesised gate netlist (``build/seq/seq.v``, the gates of
  ``cells/seq.spice`` and of the flow) with the kit's Verilog cell models runs
  in Icarus under ngspice's d_cosim (``top/seq_cosim.sv``, compiled by ``make
  build`` into ``build/seq/seq_cosim.vvp``), behind adc bridges on CLK after the
  kit's clock buffer, RST_N, TSEL and CMP (threshold VDD/2), and dac bridges
  into the kit's buffers and inverters of ``spelter_front`` and the two pin
  buffers (``spelter_trip_cosim`` in ``top/spelter_trip.spice``); the bridged
  inputs carry the gate netlist's pin capacitances from the kit's Liberty. The
  wrapper reads an unknown input as low and drives an unknown output low. With
  no transistor flip-flops these runs take ngspice's default tolerances.
- As the kit's transistors, where the row is about the supply current: the
  ``power`` bench (power, power_t0, power_t1 at tt, power_hot at ff_hot), the
  model's supply current at tt, ``cosim``'s reference run and the review deck
  ``stopped_clock``. The sequencer is then the routed netlist (``make routed``
  after ``make flow``: the flow's final netlist through ``tools/v2spice.py``,
  with its clock tree of three clkbuf_4 and its three hold buffers, each net
  loaded by its total capacitance in the flow's SPEF, 0.19 to 7.58 fF, 79.8 fF
  in all in the CI run of 13cce20), under reltol 1e-5, ``method=gear`` and a 100 ns maximum step, which
  the kit's flip-flops need in ngspice (Design failures, Sequencer). A
  co-simulated run leaves out the logic's own current, about 14 nW at tt,
  27 C and about 80 nW at ff_hot, 125 C (the review of commit 8649eea).

Every deck and bench that runs the sequencer, either way, checks its periods
(``tools/periods.py``): from the RESET rise before VALID, every whole period to
the end of the trace must be eight cycles (within a quarter cycle), RESET and
SAMPLE one cycle each with SAMPLE in cycle 7 and never over RESET, CLEAR high
for at least 4.5 cycles and off by SAMPLE's rise, and the front end's CLEARP off
before its SAMPLEP rises; VALID rises once and never falls. A run that fails
prints no figure (the deck benches' post script ``benches/whole_post.py``, the
command benches by an error), so signoff counts it as an error. The review deck
``stopped_clock`` stops the clock on purpose and is not checked.

The ``cosim`` bench runs the deck of ``whole`` and ``power`` both ways at tt,
both TSEL, 27 and 125 C (CI run of commit 13cce20): every RESET, SAMPLE and
CLEAR edge over two periods after VALID within 2.8 to 2.9 ns of the transistor
run's (the row allows 0.1 us), OVT within 1.2e-9 of VDD 1 us after each load,
VALID's first rise within 0.0001 cycle (423.99 us as transistors, 424.00 us
co-simulated), and the co-simulated run at 0.058 to 0.067 of the transistor
run's CPU (7.3 to 7.8 against 113 to 129 CPU-seconds). The power rows' transistor runs draw 0.557 / 0.684 uW
(TSEL = 0 / 1) at tt, 27 C and 0.322 / 0.403 uW at ff_hot, 125 C on the routed
netlist, against 0.552 / 0.679 and 0.298 / 0.381 uW with the earlier estimate
of 1 fF a pin (CI run of commit ecbcd90); the co-simulated ``whole`` runs,
which leave out the logic, print their supply power as
power_without_logic_uw.
Layout
------

``layout/ctscore.tcl`` draws the core with the kit's device generators in Magic
(``make layout`` writes ``build/layout/ctscore.gds``, which is never
committed). It reads the generator's geometry from a probe device (0.29 um from
a gate edge to the end of the diffusion, a 0.23 um column), so a dummy of
3.0 - 2 x 0.29 = 2.42 um makes each outer gate edge of a group 3.0 um from the
diffusion's end. Every active group is one or two fingers between two such
dummies, each a generated device abutted on the group's end column and shorted
to that column's net, so LVS drops it:

- M5/M6: two rows of eight islands of two 6.25 um fingers, M6 units sharing VC
  in the middle, M5's eight fingers in four pairs sharing VA, point-symmetric
  about the array's centre. The script checks that M5A (the TSEL=1 device), M5
  and M6 have their centroids at the centre and that M5 is spread over both
  rows (design review L3).
- The row between: the TSEL inverter, MS5, MS7, the M7 island (dummy, M7A, V7,
  M7B, dummy), the 5 x 5 um MIM Cc, M4 (pair, VC in the middle) and M3 (pair,
  VB in the middle, so the dummies sit on VA and add no gate to VB).
- The n-well row: the reset chain (three stacked limiters, two switches) and
  the mirror as four PMOS pairs M1A, M2A, M2B, M1B (ABBA, both centroids at one
  point).

Substrate taps ring the NMOS rows with a strip between them, an n-well ring
surrounds the PMOS row, and every port and inner net is labelled on drawn
metal. The bounding box is 75.32 x 64.30 um, 4842.7 um2 as signoff's ctscore
run reports. The shorted dummies put about 0.26 pF on VA, 0.18 pF on PG and
0.99 pF on VD at tt (a 1 kHz small-signal reading of the extracted netlist
outside the project) and none on VB. The picture is made by
``make layout-png`` (``tools/plot_layout.py``).

The core signs off on the project's own extraction (``extracted =
"build/lod/ctscore.spice"``): ``make lod`` extracts the flattened layout with
Magic (capacitance only, as signoff's own extraction) and ``tools/lodnet.py``
adds each finger's sa and sb, measured on the GDS, to every MOS device. signoff
checks that this netlist matches the schematic and holds at least half of
Magic's capacitance (it holds all of it).

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` whose first lines say it is a
deliberate test bug; ``signoff run`` applies it to a copy and must see the
named check fail.

.. list-table::
   :header-rows: 1
   :widths: 18 32 15 35

   * - patch
     - what it does
     - caught by
     - CI run of ecbcd90 (the same in that of 13cce20)
   * - ``layout_m6_source.patch``
     - one M6 unit's sources drawn on VSS
     - LVS (ctscore)
     - caught
   * - ``limiter_gate_vdd.patch``
     - the reset limiters' gates on VDD, drawn and in the schematic: no reset
       current
     - startup_ovt
     - caught: startup_ovt 1.0001 of VDD at all five corners (limit 0.1)
   * - ``tsel_wrong_group.patch``
     - the TSEL switch in series with M5A instead of M5B to M5D, drawn and in
       the schematic: K = 3 and 4, the TSEL=1 trip falls below the other
     - trip_step
     - caught: step -14.34 to -12.79 C in all ten runs (limit 15); the TSEL=1
       trip fell to 53.07 C at sf_hot, which the trip search now reaches by
       widening to the temperature range
   * - ``seq_sample_early.patch``
     - SAMPLE decoded from cycle 5, one cycle early
     - logic_bench (the sequencer's bench)
     - caught: 3581 failed checks
   * - ``seq_sample_early.patch``, rebuilt by ``make build`` (fault
       ``seq_sample_early_whole``)
     - the same bug in the co-simulated gate netlist of the whole deck:
       seven-cycle periods, OVT still right at 40 and 125 C
     - periods_whole
     - CI run of 13cce20: caught, 1 in all twenty runs (limit 0); each run's
       post script found the next RESET rise 7.000 cycles on and printed no
       figure of the circuit
