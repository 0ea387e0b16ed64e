.. The blocks between "begin generated" and "end generated" are rewritten by
.. python3 -m letra.datasheet (make datasheet) from a sign-off run, together with
.. the plots that they show. The rest of this file is kept as written.

======================
letra-sense datasheet
======================

1. Description
==============

letra-sense is a fully differential capacitance-to-voltage converter IP for capacitive MEMS pressure and vibration
sensors on IHP SG13G2. It turns the difference C+ − C− of a three-terminal sensor into an analog level and a
bitstream, with a sensitivity of Vs/Cf (3 mV/fF at Vs = 1.5 V and Cf = 0.5 pF per side) over ±50 fF.

A charge amplifier turns the sensor charge Vs·(C+ − C−) into a voltage across Cf, while its switched-capacitor CMFB
holds the virtual grounds SP and SN at their reset level, so the sensor sees the whole of Vs whatever the parasitic
capacitance. A clamp-capacitor CDS stage removes the reset level, offset and flicker noise. A switched-capacitor
comparator decides once per 1 µs cycle whether the integrator lies above or below the sampled CDS output x, and a
1-bit current DAC steps a 20 pF integrator by 25 mV (8.3 fF) toward it. A sweep current of one DAC unit breaks the
staircase that equal steps would leave in the DC transfer, so a 64-cycle average lands within 0.13 fF of x. The
integrator's triangle wave is the analog level (AOUTP − AOUTN), and the decisions are the bitstream (BITS).

The block diagram shows the signal path.

::

    SDRV ─┬─ C+ ─► SP ─┐  ┌────────────┐   ┌──────────────┐  x  ┌──────────────┐ DEC ┌─────┐
          └─ C− ─► SN ─┴─►│ charge amp │──►│ CDS: clamp   │────►│ SC comparator│────►│ DAC │──┐
    CDRV ── Ccm ─► SP, SN │ OTA1, Cf,  │   │ caps + OTA2  │  y  │ preamp+latch │     └─────┘  │ ±0.25 µA
                          │ SC CMFB    │   └──────────────┘ ┌──►└──────────────┘──► BITS      ▼ + sweep
                          └────────────┘                    │
    CLK, RST_N ─► delay line ─► logic ─► level shifters ─► switches   AOUTP/N ◄─ integrator 2 × 20 pF + CMFB

The analog blocks are sg13_hv MOS at 3.3 V with cap_cmim and rppd. The phase logic runs from a 1.2 V supply on
sg13g2_stdcell transistors, and level shifters drive the 3.3 V switches.

2. Pins
=======

The top level ``letra`` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDDA, VSS
     - supply
     - 3.3 V
     - Analog supply 3.0 to 3.6 V, common ground
   * - VDDD
     - supply
     - 1.2 V
     - Phase generator supply 1.08 to 1.32 V, which must be up before VDDA and VS rise. While
       VDDA is up without VDDD, the sensor drive loads VS.
   * - CLK
     - in
     - VDDD
     - 1 MHz, 50 % duty, high is the reset phase A and low the sense phase B
   * - RST_N
     - in
     - VDDD
     - Low for at least 5 µs after the supplies settle
   * - IBIAS
     - in
     - VDDA
     - 10 µA sourced into a diode-connected NMOS
   * - VS
     - in
     - VDDA
     - Stimulus level, 1.5 V, which must not rise ahead of VDDA
   * - SDRV
     - out
     - VDDA
     - Sensor common electrode, switched between VSS and VS
   * - SP, SN
     - inout
     - VDDA
     - Sensor plates C+ and C−, charge-amplifier virtual grounds
   * - AOUTP, AOUTN
     - out
     - VDDA
     - Integrator nodes carrying the analog level, at most 2 pF of capacitive load
   * - BITS
     - out
     - VDDD
     - Bitstream, one decision per cycle, registered at A1 (see below)

BITS is registered on the rising edge of the first delay-line tap (A1), not on CLK itself. It takes the decision of
the phase B before, and stays 0 while RST_N is low. With 1 ns CLK edges, BITS changes 0.44 to 1.06 ns after CLK
rises, A1 coming 0.14 to 0.35 ns after CLK (phases bench on the flow netlist, CI run of 381007d). A faster CLK
edge moves BITS earlier.

The top level instantiates the logic as phase_logic, which a simulation supplies. The testbenches co-simulate
its RTL through benches/phase_logic.inc, because the routed netlist on transistors (phases) stops ngspice's
transient with 'timestep too small' at logic edges in whole-converter runs.

3. Operating conditions
=======================

The converter is specified for the conditions below. The bench sensor is 1 pF ± 25 fF per side (C+ − C− = +50
fF) with 2 pF of parasitic capacitance to ground at each input.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Analog supply VDDA
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Logic supply VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - −40
     - 27
     - 125
     - °C
   * - Clock CLK
     -
     - 1
     -
     - MHz
   * - Bias current IBIAS
     -
     - 10
     -
     - µA
   * - Stimulus VS
     -
     - 1.5
     -
     - V
   * - Input C+ − C−
     - −50
     -
     - 50
     - fF
   * - Parasitic capacitance per input
     - 2
     -
     - 5
     - pF
   * - Load on AOUTP and AOUTN
     -
     -
     - 2
     - pF

.. begin generated: corners

Every row is simulated at the sign-off corners below, unless its conditions name fewer.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDDA (V)
     - VDDD (V)
     - Temperature (°C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 3.30
     - 1.20
     - 27
     - typical
     - typical
   * - slow_cold
     - ss
     - 3.00
     - 1.08
     - −40
     - wcs
     - wcs
   * - fast_hot
     - ff
     - 3.60
     - 1.32
     - 125
     - bcs
     - bcs

.. end generated: corners

4. Electrical characteristics
=============================

Every figure names its source. A bench that simulates the charge amplifier runs the extracted netlist of the drawn
core (capacitance only), with the other blocks as schematics with estimated wire loads, and its figures are marked
extracted core. A bench without the charge amplifier gives schematic figures. The resolution and the model
agreement come from the behavioural model, the logic rows from its RTL simulation and its routed netlist. A row
marked pending is open and unmet until a run meets it. Stretch rows gate nothing.

The sensitivity and nonlinearity rows are taken at x, which the loop tracks, on a loop-free bench. What the loop
adds (the residual of the lattice sweep, the sweep ratio, the step match and the leakage) is held by the project
rows of the DAC and composed by the model. The amplifier noise in the resolution row is an estimate from .noise,
because ngspice has no periodic noise analysis and its devices are silent in transient.

.. begin generated: characteristics

The figures come from ``signoff run signoff/letra.toml`` in the CI run of 381007d. Min and max are taken over every
corner and condition of a row, and typ is the tt figure nearest the limit (the mean for a mismatch row).

4.1 Specification rows
----------------------

The rows of the specification, with the main-function and stability rows, are held to the limits below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 7 7 7 9 6 10 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Status
   * - Level at the bench sensor, tt
     - tt
     - 49.69
     - 49.69
     - 49.69
     - 47.5 to 52.5
     - fF
     - extracted core
     - met
   * - Level at the bench sensor
     - every corner
     - 49.16
     - 49.69
     - 49.73
     - 45 to 55
     - fF
     - extracted core
     - met
   * - Start-up after RST_N
     - every corner
     - 7
     - 8
     - 9
     - ≤ 20
     - cycles
     - extracted core
     - met
   * - Sensitivity error at x
     - every corner
     - −1.284
     - −0.9349
     - −0.7793
     - −5 to 5
     - %
     - extracted core
     - met
   * - Nonlinearity at x, ±50 fF
     - every corner
     - 4.989e-05
     - 7.373e-05
     - 0.001732
     - ≤ 0.5
     - %
     - extracted core
     - met
   * - Input-referred offset, mean ± 3σ
     - tt, 10 mismatch samples
     - −3.042
     - −0.3918
     - 2.259
     - −5 to 5
     - fF
     - extracted core
     - met
   * - Sensitivity change, 2 to 5 pF
     - slow_cold
     - 0.06113
     - 
     - 0.06113
     - ≤ 1
     - %
     - extracted core
     - met
   * - Charge-amplifier phase margin, sense
     - every corner, cpar 2 and 5 pF
     - 90.1
     - 90.18
     - 90.27
     - ≥ 55
     - °
     - extracted core
     - met
   * - Resolution in 1 kHz
     - every corner
     - 0.05726
     - 0.06154
     - 0.06301
     - ≤ 0.5
     - fF
     - model
     - met
   * - Supply current
     - tt
     - 0.6175
     - 0.6175
     - 0.6175
     - ≤ 1.5
     - mA
     - extracted core
     - met
   * - Nonlinearity at x, ±50 fF
     - every corner
     - 4.989e-05
     - 7.373e-05
     - 0.001732
     - ≤ 0.2
     - %
     - extracted core
     - stretch, met
   * - Resolution in 1 kHz
     - every corner
     - 0.05726
     - 0.06154
     - 0.06301
     - ≤ 0.2
     - fF
     - model
     - stretch, met
   * - Charge-amplifier phase margin, reset
     - every corner, cpar 2 and 5 pF
     - 87
     - 87.13
     - 87.77
     - ≥ 45
     - °
     - extracted core
     - met
   * - Charge-amplifier CM loop margin
     - every corner
     - 88.79
     - 89.1
     - 89.72
     - ≥ 45
     - °
     - extracted core
     - met
   * - CDS loop margin, amplifying
     - every corner
     - 80.94
     - 81.5
     - 82
     - ≥ 55
     - °
     - extracted core
     - met
   * - CDS loop margin, clamped
     - every corner
     - 79.55
     - 80.29
     - 80.95
     - ≥ 45
     - °
     - extracted core
     - met
   * - CDS CM loop margin
     - every corner
     - 87.03
     - 87.55
     - 87.7
     - ≥ 45
     - °
     - extracted core
     - met
   * - Integrator CM loop margin
     - every corner
     - 71.02
     - 72.86
     - 74.57
     - ≥ 45
     - °
     - schematic
     - met
   * - Model against transistor sensitivity
     - every corner
     - 0.01622
     - 0.01622
     - 0.1613
     - ≤ 2
     - %
     - model
     - met
   * - Logic bench failures
     - one run
     - 0
     - 0
     - 0
     - ≤ 0
     - checks
     - RTL
     - met
   * - Unknown outputs after reset
     - one run
     - 0
     - 0
     - 0
     - ≤ 0
     - outputs
     - RTL
     - met
   * - Logic setup slack
     - one run
     - 19.65
     - 19.65
     - 19.65
     - ≥ 0
     - ns
     - routed netlist
     - met
   * - Logic hold slack
     - one run
     - 0.1606
     - 0.1606
     - 0.1606
     - ≥ 0
     - ns
     - routed netlist
     - met
   * - Logic routing violations
     - one run
     - 0
     - 0
     - 0
     - ≤ 0
     - violations
     - routed netlist
     - met

4.2 Project rows
----------------

The project's own rows below hold the block budgets that the design rests on.

.. list-table::
   :header-rows: 1
   :widths: 22 16 7 7 7 9 6 10 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Status
   * - DAC up/down step match
     - every corner
     - 0.003449
     - 0.003449
     - 0.02475
     - ≤ 0.05
     - %
     - schematic
     - met
   * - DAC sweep ratio, nominal
     - every corner
     - −0.2956
     - 0.1695
     - 0.5123
     - −3 to 3
     - %
     - schematic
     - met
   * - DAC sweep ratio, mean ± 3σ
     - tt, 10 mismatch samples
     - −2.309
     - −0.4065
     - 1.496
     - −3 to 3
     - %
     - schematic
     - met
   * - Comparator decision at 1 mV
     - every corner
     - 3.734
     - 4.515
     - 5.957
     - ≤ 20
     - ns
     - schematic
     - met
   * - Leak across the integrator
     - every corner
     - 9.511
     - 28.34
     - 28.34
     - ≥ 4
     - GΩ
     - schematic
     - met
   * - OTA DC gain
     - every corner
     - 73.97
     - 76.72
     - 77.55
     - ≥ 70
     - dB
     - schematic
     - met
   * - OTA unity-gain frequency, 2 pF
     - every corner
     - 53.75
     - 63.43
     - 70.3
     - ≥ 50
     - MHz
     - schematic
     - met
   * - Phase gaps at the switch gates
     - every corner
     - 2.65
     - 3.39
     - 4.69
     - ≥ 2
     - ns
     - schematic
     - met
   * - CMFB refresh phase separation
     - every corner
     - 2.71
     - 3.89
     - 5.84
     - ≥ 2
     - ns
     - schematic
     - met
   * - BITS against the decision, every cycle
     - every corner
     - 1
     - 1
     - 1
     - ≥ 1
     - 
     - schematic
     - met
   * - VCM
     - every corner
     - 1.012
     - 1.1
     - 1.197
     - 0.99 to 1.21
     - V
     - schematic
     - met
   * - Charge-amplifier loop crossover
     - every corner, cpar 2 and 5 pF
     - 4.089
     - 4.761
     - 8.178
     - ≥ 3.2
     - MHz
     - extracted core
     - met
   * - Input CM change, clamp opening to x
     - every corner
     - 0.31
     - 0.31
     - 1.657
     - ≤ 3
     - mV
     - extracted core
     - met
   * - x move after a 10 mV VDDA step
     - every corner
     - 3.912e-05
     - 3.912e-05
     - 7.853e-05
     - ≤ 0.01
     - fF
     - extracted core
     - met
   * - Loop nonlinearity, ±50 fF in 1 kHz
     - every corner
     - 0.06792
     - 0.09532
     - 0.1283
     - ≤ 0.15
     - %
     - model
     - met


.. end generated: characteristics

5. Mismatch and crossings
=========================

5.1 Mismatch
------------

The sign-off run holds the offset and the DAC sweep ratio to their limits with 10 fixed-seed mismatch samples.
``make mc`` runs 30 samples of the same benches, and the mismatch record in the documentation keeps its result.

.. begin generated: mismatch

The longer mismatch set (make mc on commit 05f402b) gives the figures below, with fixed seeds at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Samples
     - Mean
     - σ
     - Mean − 3σ
     - Mean + 3σ
     - Limit
     - Unit
     - Source
   * - Input-referred offset
     - 30
     - 0.02513
     - 0.9394
     - −2.793
     - 2.843
     - −5 to 5
     - fF
     - extracted core
   * - DAC sweep ratio
     - 30
     - −0.02838
     - 0.6449
     - −1.963
     - 1.906
     - −3 to 3
     - %
     - schematic

.. end generated: mismatch

5.2 Crossings of the ranges
---------------------------

The short block benches ran once on the schematic at the crossings that the ranges allow (``make crossings``): ss at
−40 °C and 3.0 V, ff at 125 °C and 3.0 V, and the passives against the transistors (ss with res and cap bcs, ff
with res and cap wcs). Every row held except VCM at the passive crossings. With an ideal bench IBIAS, VCM is
IBIAS times an rppd resistor, so it reaches 1.233 V at res wcs and 125 °C and 0.981 V at res bcs and −40 °C,
against 0.99 to 1.21 V. This case stays open, and the crossings record lists every row with its figure.

5.3 Linearity of the loop
-------------------------

Three figures hold the linearity. The front end's nonlinearity at x (section 4.1) comes from five loop-free points
on the extracted core. The loop's own nonlinearity over ±50 fF, in the 1 kHz band, comes from the model's
noise-free ramp with the block parameters of each corner (own row loop_nonlinearity, section 4.2), and holds the
lattice residual, the sweep ratio, the step match and a leak at the 4 GΩ bound. ``make linearity`` runs the whole
converter at tt at five sensor values 24.1 fF apart, with the level averaged over the last 64 cycles, and the
linearity record in the documentation keeps the result. On commit 5f41eb9 (extracted core) it gave a best-fit
slope of 0.98749, an offset of 0.170 fF and a nonlinearity of 0.039 % of the 96.4 fF span, the largest residual
being 0.037 fF at 25.3 fF.

5.4 The whole converter at the corners
--------------------------------------

``make corners`` runs the whole converter from its supply ramp at five sensor values off the lattice of the DAC
step (−43.7, −17.9, 4.6, 21.3 and 46.2 fF) at the three corners, and the corners record in the documentation keeps
the levels. On commit 05f402b (extracted core) every one of the 15 runs reached its end and locked within 8 cycles.
The best-fit gain of the level against C+ − C− was 0.9793 to 0.9903 and its offset 0.19 to 0.23 fF, and no level
lay more than 0.107 fF from its corner's line.

6. Typical curves
=================

The curves below come from the data files that the benches write, in the runs that each caption names.

.. begin generated: curves

.. figure:: frontend_transfer.png
   :width: 100%

   Transfer of the front end at x, the sampled CDS output, at the three corners (extracted core, frontend bench, CI
   run of 381007d).

.. figure:: function_level.png
   :width: 100%

   Analog level of the whole converter at tt with the bench sensor, read as capacitance (extracted core, function
   bench, CI run of 381007d).

.. figure:: phase_margin.png
   :width: 100%

   Phase margins of the charge amplifier against the parasitic capacitance at each input (extracted core, ca_loop
   bench swept by make datasheet at the time of this build). The grey lines are the limits of the sense and reset
   rows.

.. figure:: offset_histogram.png
   :width: 100%

   Offset of the 30 mismatch samples (make mc on commit 05f402b, extracted core). Dashed lines are mean ± 3σ, grey
   lines the limits. The trip point is read halfway between two strobes of the bench's ramp, so the samples fall on
   its step.

.. figure:: replay.png
   :width: 100%

   The behavioural model replaying a 200 Hz sine of ±25 fF at tt: the level over the last two periods of the sine,
   and the ones density of the bitstream over 64 cycles (model, make model at tt on commit 381007d).

.. figure:: replay_spectrum.png
   :width: 100%

   Spectrum of the replayed level (model, make model at tt on commit 381007d).


.. end generated: curves

7. Layout
=========

The drawn core is the charge amplifier: OTA1 with its input pair interdigitated in the common-centroid order
ABBABAAB with a dummy at each end, the switched-capacitor CMFB with its sensing and switched caps in common-centroid
quads, the reset switches with their dummies, and the two Cf split into four units in a cross quad with dummy
columns. The core is mirror-symmetric about its vertical axis. Every device of the half that holds SP and CAN has
its twin at the mirrored place in the half that holds SN and CAP, SP/SN and CAN/CAP run on mirrored tracks, and a
net that changes sides crosses over on the axis. The drawing script places the PDK's KLayout PCells and draws the
wires itself, with no general router. Magic extracts the capacitance of the core, and every bench that includes
the charge amplifier simulates that extracted netlist.

The table below gives the capacitance that the extraction puts on each side, in fF, from ``signoff extract
signoff/charge_amp.toml charge_amp`` on commit 381007d (extracted layout). A net of one half is compared with its
twin in the other (FN with FP, for example).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - To
     - SP
     - SN
     - CAN
     - CAP
   * - VSS
     - 43.67
     - 43.58
     - 53.13
     - 53.02
   * - VDDA
     - 27.52
     - 27.53
     - 37.50
     - 37.50
   * - own output or virtual ground, across Cf
     - 4.06
     - 4.06
     - 4.06
     - 4.06
   * - OTA tail
     - 10.23
     - 10.23
     - –
     - –
   * - own folding node (FN, FP)
     - 2.55
     - 2.55
     - 4.66
     - 4.66
   * - own PMOS source node (PN, PP)
     - –
     - –
     - 2.68
     - 2.68
   * - NMOS cascode gate
     - 0.10
     - 0.10
     - 2.04
     - 2.04
   * - own CMFB switch node (SWP, SWN)
     - 1.33
     - 1.33
     - 0.08
     - 0.09
   * - CMC
     - 1.90
     - 1.90
     - 0.56
     - 0.56
   * - RSTB
     - 0.82
     - 0.82
     - 1.74
     - 1.74
   * - RST
     - 0.77
     - 0.77
     - 1.48
     - 1.48
   * - every net
     - 98.55
     - 98.47
     - 112.33
     - 112.22

Every other net carries less than 0.6 fF to any of the four, and the two sides of each pair differ by less than
1 % wherever a net carries more than 0.1 fF. The outputs couple 2.73 fF to each other and the virtual grounds
3.57 fF. The core measures 23,364 µm². The junction areas of the extracted netlist are not symmetric (design
failure 3.6): the extraction puts the diffusion of both virtual grounds on their NMOS dummies, and that of CAN and
CAP on a PMOS and an NMOS dummy.

.. begin generated: layout

In the same run, ``signoff run signoff/charge_amp.toml`` judged DRC, LVS and the sense-phase margin of the drawn
core alone, with the verdict SIGNOFF PASS.

.. figure:: charge_amp_layout.png
   :width: 100%

   The charge-amplifier core as drawn from the PDK's PCells.

.. end generated: layout

8. Open items
=============

The items below are open in the sign-off configuration, and CI prints them with every run.

.. begin generated: pending

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason
   * - vcm_crossings
     - with an ideal bench IBIAS, VCM = IBIAS x rppd leaves 1.1 V +-10 % at res wcs and 125 C (1.233 V) and at res bcs and -40 C (0.981 V), crossings outside the sign-off corners (make crossings); the res corner alone spans +-10 %
   * - rppd_body_nets
     - tool: the extracted core holds four nets of about 5 fF to VSS at the bodies of the OTA's rppd pieces, which signoff ties off through 1e15 Ohm; whether they stand for the resistor bodies, which would then float in every bench, is not settled

.. end generated: pending
