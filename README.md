# letra-sense

letra-sense is a fully differential capacitance-to-voltage converter IP for capacitive MEMS pressure and vibration
sensors on IHP SG13G2. A charge amplifier turns the sensor charge Vs·(C+ − C−) into a voltage across Cf = 0.5 pF
per side, while its switched-capacitor CMFB holds the virtual grounds SP and SN at their reset level. A
clamp-capacitor CDS stage removes the reset level, offset and flicker noise, and a delta modulator tracks the
sampled CDS output x: a switched-capacitor comparator decides once per 1 µs cycle whether the integrator lies above
or below x, and a 1-bit current DAC steps a 20 pF integrator by 25 mV (8.3 fF) toward it. The integrator's triangle
wave is the analog level, and the decisions are the bitstream. The sensitivity is Vs/Cf, 3 mV per fF at Vs =
1.5 V, over ±50 fF, from a 3.0 to 3.6 V supply at −40 to 125 °C.

```
 SDRV ─┬─ C+ ─► SP ─┐  ┌────────────┐   ┌──────────────┐  x  ┌──────────────┐ DEC ┌─────┐
       └─ C− ─► SN ─┴─►│ charge amp │──►│ CDS: clamp   │────►│ SC comparator│────►│ DAC │──┐
 CDRV ── Ccm ─► SP, SN │ OTA1, Cf,  │   │ caps + OTA2  │  y  │ preamp+latch │     └─────┘  │ ±0.25 µA
                       │ SC CMFB    │   └──────────────┘ ┌──►└──────────────┘──► BITS      ▼ + sweep
                       └────────────┘                    │
 CLK, RST_N ─► delay line ─► logic ─► level shifters ─► switches   AOUTP/N ◄─ integrator 2 × 20 pF + CMFB
```

The letra-sense datasheet in doc/ gives the pins, the operating conditions, every row with its minimum, typical
and maximum over the corners and the source of each figure, the mismatch and crossing records, typical curves and
the layout. `make datasheet` writes it, together with the table below.

## 1. Results

The corners are tt, slow_cold (ss, 3.0 V, −40 °C, passives wcs) and fast_hot (ff, 3.6 V, 125 °C, passives bcs).
A figure marked extracted core comes from a bench that simulates the drawn charge amplifier's extracted netlist
(capacitance only), with the other blocks as schematics with estimated wire loads. A figure marked schematic comes
from a bench without the charge amplifier, and one marked model from the behavioural model. The logic rows come
from its RTL simulation and its routed netlist. Rows marked own row are the project's, not the specification's,
and stretch rows gate nothing.

<!-- begin generated: results -->

The table below gives the worst figure of each row over the corners, from `signoff run signoff/letra.toml` in the
CI run of 381007d (verdict SIGNOFF PASS).

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| Level at the bench sensor, tt | 47.5 to 52.5 fF | 49.69 fF (tt) | extracted core | met |
| Level at the bench sensor | 45 to 55 fF | 49.16 fF (fast_hot) to 49.73 fF (slow_cold) | extracted core | met |
| Start-up after RST_N | ≤ 20 cycles | 9 cycles (slow_cold) | extracted core | met |
| Sensitivity error at x | −5 to 5 % | −1.284 % (fast_hot) to −0.7793 % (slow_cold) | extracted core | met |
| Nonlinearity at x, ±50 fF | ≤ 0.5 % | 0.001732 % (fast_hot) | extracted core | met |
| Input-referred offset, mean ± 3σ | −5 to 5 fF | −3.042 to 2.259 fF (tt, 3σ of 10 samples) | extracted core | met |
| Sensitivity change, 2 to 5 pF | ≤ 1 % | 0.06113 % (slow_cold) | extracted core | met |
| Charge-amplifier phase margin, sense | ≥ 55° | 90.1° (fast_hot cpar=2p) | extracted core | met |
| Resolution in 1 kHz | ≤ 0.5 fF | 0.06301 fF (fast_hot) | model | met |
| Supply current | ≤ 1.5 mA | 0.6175 mA (tt) | extracted core | met |
| Nonlinearity at x, ±50 fF (stretch) | ≤ 0.2 % | 0.001732 % (fast_hot) | extracted core | stretch, met |
| Resolution in 1 kHz (stretch) | ≤ 0.2 fF | 0.06301 fF (fast_hot) | model | stretch, met |
| Charge-amplifier phase margin, reset | ≥ 45° | 87° (fast_hot cpar=2p) | extracted core | met |
| Charge-amplifier CM loop margin | ≥ 45° | 88.79° (fast_hot) | extracted core | met |
| CDS loop margin, amplifying | ≥ 55° | 80.94° (fast_hot) | extracted core | met |
| CDS loop margin, clamped | ≥ 45° | 79.55° (fast_hot) | extracted core | met |
| CDS CM loop margin | ≥ 45° | 87.03° (slow_cold) | extracted core | met |
| Integrator CM loop margin | ≥ 45° | 71.02° (slow_cold) | schematic | met |
| Model against transistor sensitivity | ≤ 2 % | 0.1613 % (fast_hot) | model | met |
| Logic bench failures | ≤ 0 checks | 0 checks (tt) | RTL | met |
| Unknown outputs after reset | ≤ 0 outputs | 0 outputs (tt) | RTL | met |
| Logic setup slack | ≥ 0 ns | 19.65 ns (tt) | routed netlist | met |
| Logic hold slack | ≥ 0 ns | 0.1606 ns (tt) | routed netlist | met |
| Logic routing violations | ≤ 0 violations | 0 violations (tt) | routed netlist | met |
| DAC up/down step match (own row) | ≤ 0.05 % | 0.02475 % (slow_cold) | schematic | met |
| DAC sweep ratio, nominal (own row) | −3 to 3 % | −0.2956 % (fast_hot) to 0.5123 % (slow_cold) | schematic | met |
| DAC sweep ratio, mean ± 3σ (own row) | −3 to 3 % | −2.309 to 1.496 % (tt, 3σ of 10 samples) | schematic | met |
| Comparator decision at 1 mV (own row) | ≤ 20 ns | 5.957 ns (slow_cold) | schematic | met |
| Leak across the integrator (own row) | ≥ 4 GΩ | 9.511 GΩ (fast_hot) | schematic | met |
| OTA DC gain (own row) | ≥ 70 dB | 73.97 dB (fast_hot) | schematic | met |
| OTA unity-gain frequency, 2 pF (own row) | ≥ 50 MHz | 53.75 MHz (fast_hot) | schematic | met |
| Phase gaps at the switch gates (own row) | ≥ 2 ns | 2.65 ns (fast_hot) | schematic | met |
| CMFB refresh phase separation (own row) | ≥ 2 ns | 2.71 ns (fast_hot) | schematic | met |
| BITS against the decision, every cycle (own row) | ≥ 1 | 1 (tt) | schematic | met |
| VCM (own row) | 0.99 to 1.21 V | 1.012 V (fast_hot) to 1.197 V (slow_cold) | schematic | met |
| Charge-amplifier loop crossover (own row) | ≥ 3.2 MHz | 4.089 MHz (fast_hot cpar=5p) | extracted core | met |
| Input CM change, clamp opening to x (own row) | ≤ 3 mV | 1.657 mV (fast_hot) | extracted core | met |
| x move after a 10 mV VDDA step (own row) | ≤ 0.01 fF | 7.853e-05 fF (slow_cold) | extracted core | met |
| Loop nonlinearity, ±50 fF in 1 kHz (own row) | ≤ 0.15 % | 0.1283 % (fast_hot) | model | met |

<!-- end generated: results -->

The drawn core alone is judged by `signoff run signoff/charge_amp.toml`, which checks DRC, LVS and its phase
margin at every corner, and the datasheet gives its verdict in the same run. The logic's own VDDD current, which
the function deck does not hold because the logic runs as RTL there, is 0.72 µA at tt in the phases bench on the
routed netlist (CI run of 381007d), against a supply current of about 0.62 mA.

The rows and parts still open are listed in signoff/pending, which CI prints, and in the datasheet. The crossings
(`make crossings` on commit 8371b7f, schematic, Gear integration), the mismatch set (`make mc` on commit 05f402b,
extracted core) and the whole converter at five sensor values and three corners (`make corners` on commit 05f402b)
are recorded in doc/.

## 2. Use

The two commands are below. Both first install what the project imports (`pip install -r requirements.txt`) and
build the logic for co-simulation, so they also run on a fresh machine.

| Command               | What it does                                                                          |
|-----------------------|---------------------------------------------------------------------------------------|
| `make sim CORNER=tt`  | Builds the logic and the core layout, runs the whole converter for 100 cycles at the bench sensor (C+ − C− = +50 fF), or at `CDIFF=` a value in fF (0 too), and prints the level in mV and fF, averaged over the last 64 cycles, with the sensitivity where CDIFF is not 0. CORNER is tt, slow_cold or fast_hot. |
| `make test`           | Runs the measurement tests (pytest), then `signoff run` whole on signoff/letra.toml and on signoff/charge_amp.toml, and prints signoff/pending. It fails on SIGNOFF FAIL or ERROR. |

`make layout` draws the charge-amplifier core into build/gds/charge_amp.gds and writes doc/charge_amp_layout.png.
`make mc` runs 30 fixed-seed mismatch samples of the offset and DAC sweep benches, `make crossings` runs the short
block benches at the crossings of the ranges, `make corners` runs the whole converter at five sensor values off
the DAC-step lattice at the three corners and records level, gain, offset and residual in doc/corners.rst, and `make linearity` runs the whole converter at tt at five sensor values 24.1 fF apart (92.5 sweep
steps, so that neighbours meet opposite phases of the lattice residual). Each records its result in doc/, failures
too. `make model` runs the behavioural model at tt and
leaves its 200 Hz replay in build/model/replay.csv. `make logic` runs the stock OpenROAD flow on the logic and
writes the SPICE view of its netlist to build/logic/phases.spice, which CI compares with the committed
circuits/phases.spice, and `make view` copies it there. `.ci/run` installs what the project uses and runs `make test`.

`make datasheet` rewrites the generated parts of the datasheet, its plots and the results table above from
signoff's values.csv and report.json of a sign-off run, the values.csv of `make mc` and the model's replay. It
also sweeps the charge-amplifier loop from 1 to 6 pF of parasitic capacitance for the phase-margin plot. Missing
results are built first (`make signoff`, `make mc`, `make model`), which takes long from a clean clone (the
whole CI run took 15.3 minutes on 8 cores for commit 381007d). Results that exist can be named instead, for
example:

```
make datasheet RUN=build/signoff/letra RUN_NAME="CI run of 1a2b3c4" MC=build/mc/spec/values.csv \
    MC_NAME="make mc on commit 1a2b3c4" REPLAY=build/model/replay.csv REPLAY_NAME="make model on commit 1a2b3c4"
```

It fails, and writes nothing, when a row's figure or a file that it reads is missing, and names each one.

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, Icarus Verilog
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI prints.

## 3. Ports

The top level `letra` (circuits/letra.spice) has these ports.

| Port         | Direction | Domain | Description                                                                                                                          |
|--------------|-----------|--------|--------------------------------------------------------------------------------------------------------------------------------------|
| VDDA, VSS    | supply    | 3.3 V  | Analog supply 3.0 to 3.6 V, common ground                                                                                            |
| VDDD         | supply    | 1.2 V  | Phase generator supply 1.08 to 1.32 V; must be up before VDDA and VS rise (while VDDA is up without VDDD, the sensor drive loads VS) |
| CLK          | in        | VDDD   | 1 MHz, 50 % duty, high is the reset phase A                                                                                          |
| RST_N        | in        | VDDD   | Low for at least 5 µs after the supplies settle                                                                                      |
| IBIAS        | in        | VDDA   | 10 µA sourced into a diode-connected NMOS                                                                                            |
| VS           | in        | VDDA   | Stimulus level, 1.5 V; must not rise ahead of VDDA                                                                                   |
| SDRV         | out       | VDDA   | Sensor common electrode, switched between VSS and VS                                                                                 |
| SP, SN       | inout     | VDDA   | Sensor plates C+ and C−, charge-amplifier virtual grounds                                                                            |
| AOUTP, AOUTN | out       | VDDA   | Integrator nodes, analog level; at most 2 pF of capacitive load                                                                      |
| BITS         | out       | VDDD   | Bitstream, one decision per cycle, registered at A1 (below)                                                                          |

BITS is registered on the rising edge of the first delay-line tap (A1), not on CLK itself. It takes the decision of
the phase B before, and stays 0 while RST_N is low. With 1 ns CLK edges, BITS changes 0.44 to 1.06 ns after CLK
rises, A1 coming 0.14 to 0.35 ns after CLK (phases bench on the flow netlist, CI run of 381007d). A faster CLK
edge moves BITS earlier.

The top level instantiates the logic as phase_logic, which a simulation supplies. The testbenches co-simulate
its RTL through benches/phase_logic.inc, because the routed netlist on transistors (phases) stops ngspice's
transient with 'timestep too small' at logic edges in whole-converter runs.

## 4. Contents

The folders hold the following.

| Folder     | Contents                                                                              |
|------------|---------------------------------------------------------------------------------------|
| circuits/  | One SPICE subcircuit a block on sg13_hv MOS, cap_cmim and rppd, and the top level; phases.spice is the SPICE view of the routed logic, written by `make logic` |
| rtl/       | The logic (reset synchroniser, phase decode, BITS register) in SystemVerilog          |
| model/     | The real-number SystemVerilog model of the converter and its stimulus testbench       |
| flow/      | The stock OpenROAD flow settings, constraints and scripts for the logic, and the SPICE-view generator |
| layout/    | The drawing script of the charge-amplifier core (kit KLayout PCells)                 |
| benches/   | ngspice decks that the sign-off configurations run, and the logic's co-simulation include |
| letra/     | Python measurement code used by the benches' post scripts, the point runner, the record writer and the datasheet generator |
| tests/     | pytest tests of the measurement code, the model bench and the datasheet generator, their cases, the logic's Icarus testbenches (tests/logic/) and the planted faults |
| signoff/   | Sign-off configurations, the copies of the locked limits, and the pending list        |
| sweeps/    | The crossings configuration that `make crossings` runs                                |
| doc/       | Datasheet and its plots, design review, design failures, simulation cost, recorded runs and the layout plot |
