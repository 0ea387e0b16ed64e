# letra-sense

letra-sense is a fully differential capacitance-to-voltage converter IP for capacitive MEMS pressure and vibration
sensors on IHP SG13G2. A charge amplifier turns the sensor charge Vs·(C+ − C−) into a voltage across Cf = 0.5 pF
per side, a clamp-capacitor CDS stage removes its reset level, offset and flicker noise, and a delta modulator
tracks the sampled CDS output x: a switched-capacitor comparator decides once per 1 µs cycle whether the
integrator lies above or below x, and a 1-bit current DAC steps a 20 pF integrator by 25 mV (8.3 fF) toward it.
The integrator's triangle wave is the analog level, and the decisions are the bitstream. The sensitivity is Vs/Cf,
3 mV per fF at Vs = 1.5 V, over ±50 fF, from a 3.0 to 3.6 V supply at −40 to 125 °C.

```
 SDRV ─┬─ C+ ─► SP ─┐  ┌────────────┐   ┌──────────────┐  x  ┌──────────────┐ DEC ┌─────┐
       └─ C− ─► SN ─┴─►│ charge amp │──►│ CDS: clamp   │────►│ SC comparator│────►│ DAC │──┐
 CDRV ── Ccm ─► SP, SN │ OTA1, Cf   │   │ caps + OTA2  │  y  │ preamp+latch │     └─────┘  │ ±0.25 µA
                       └────────────┘   └──────────────┘ ┌──►└──────────────┘──► BITS      ▼ + sweep
 CLK, RST_N ─► phase generator (kit cells) ─► level shifters ─► switches   AOUTP/N ◄─ integrator 2 × 20 pF + CMFB
```

## 1. Results

The table below gives the worst figure of each row over the corners tt, slow_cold (ss, 3.0 V, −40 °C, passives
wcs) and fast_hot (ff, 3.6 V, 125 °C, passives bcs), from `signoff run signoff/letra.toml` on commit 3ba9a57 in a
clean clone (`.ci/run`, 2026-12-20, 31 minutes, SIGNOFF OPEN). Every figure comes from the schematic with
estimated wire loads.

| Row                                   | Limit            | Worst figure                  | Status        |
|---------------------------------------|------------------|-------------------------------|---------------|
| Level at the bench sensor, tt         | 47.5 to 52.5 fF  | 50.25 fF (150.7 mV)           | met           |
| Level at the bench sensor, all corners| 45 to 55 fF      | 48.89 fF (fast_hot)           | open: the slow_cold run stops at 61.5 µs |
| Start-up after RST_N                  | 20 cycles        | 8 cycles (tt), 5 (fast_hot)   | open: the slow_cold run stops |
| Supply current, tt                    | 1.5 mA           | 0.637 mA                      | met           |
| Sensitivity error at x                | ±5 %             | −2.58 % (fast_hot only)       | open: runs at tt and slow_cold stop |
| Nonlinearity at x, ±50 fF             | 0.5 %            | 0.0004 % (fast_hot only)      | open: runs at tt and slow_cold stop |
| Offset, mean ± 3σ of 10 samples       | ±5 fF            | 4 samples: −1.38 to 1.12 fF   | open: 6 samples stop |
| Sensitivity change, 2 to 5 pF         | 1 %              | run stops in the supply ramp  | open          |
| Charge-amplifier phase margin, sense  | 55°              | 90.2° (fast_hot, 2 pF)        | met           |
| Charge-amplifier phase margin, reset  | 45°              | 87.4° (fast_hot, 2 pF)        | met           |
| Charge-amplifier CM loop margin       | 45°              | 87.4° (slow_cold)             | met           |
| CDS loop margin, amplifying           | 55°              | 82.0° (fast_hot)              | met           |
| CDS loop margin, clamped              | 45°              | 80.1° (fast_hot)              | met           |
| CDS CM loop margin                    | 45°              | 81.1° (fast_hot)              | met           |
| Integrator CM loop margin             | 45°              | 72.2° (slow_cold)             | met           |
| Charge-amplifier loop crossover       | 3.2 MHz          | 4.03 MHz (fast_hot, 5 pF)     | met           |
| DAC up/down step match (own row)      | 0.05 %           | 0.075 % (fast_hot)            | open          |
| DAC sweep ratio (own row)             | ±3 %             | 0.66 % (slow_cold)            | met           |
| Leak across the integrator (own row)  | 4 GΩ             | 0.96 GΩ (fast_hot)            | open          |
| Phase gaps at the switch gates        | 2 ns             | 2.73 ns (fast_hot)            | met           |
| CMFB refresh phase separation         | 2 ns             | 6.64 ns (fast_hot)            | met           |
| VCM                                   | 0.99 to 1.21 V   | 1.197 V (slow_cold)           | met           |
| Resolution, model                     | 0.5 fF           | model not built               | open          |
| Model agreement                       | 2 %              | model not built               | open          |
| Logic bench, reset, setup, hold, routing | 0             | RTL not built                 | open          |

The figures of the loop-free benches come from the sampled CDS output x with the comparator as its load. The rows
still open, with their reasons and best figures, are listed in signoff/pending, which CI prints. Not built yet are
the behavioural model (and with it the resolution and model-agreement rows), the phase generator's RTL with its
bench and flow, the drawn charge-amplifier core, the layout, model and datasheet make targets, and the planted
faults. Every figure above comes from the schematic with estimated wire loads; none comes from an extracted
layout or from the model.

## 2. Use

The two commands are:

| Command               | What it does                                                                          |
|-----------------------|---------------------------------------------------------------------------------------|
| `make sim CORNER=tt`  | Builds the logic and the core layout, runs the whole converter for 100 cycles at the bench sensor (C+ − C− = +50 fF) and prints the level in mV and fF, averaged over the last 64 cycles, and the sensitivity. CORNER is tt, slow_cold or fast_hot. |
| `make test`           | Runs the measurement tests (pytest), then `signoff run` whole on signoff/letra.toml and on signoff/charge_amp.toml, and prints signoff/pending. It fails on SIGNOFF FAIL or ERROR. |

`make layout` draws the charge-amplifier core into build/gds/charge_amp.gds and writes doc/charge_amp_layout.png.
`make mc` runs 30 fixed-seed mismatch samples of the offset and DAC sweep benches, `make crossings` runs the short
block benches at the crossings of the ranges, and `make corners` runs the front end and the whole converter at the
three corners; each records its result in doc/, failures too. `.ci/run` installs what the project uses and runs
`make test`.

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, Icarus Verilog
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI prints.

## 3. Ports

The top level `letra` (circuits/letra.spice) has these ports.

| Port         | Direction | Domain | Description                                                     |
|--------------|-----------|--------|-----------------------------------------------------------------|
| VDDA, VSS    | supply    | 3.3 V  | Analog supply 3.0 to 3.6 V, common ground                       |
| VDDD         | supply    | 1.2 V  | Phase generator supply 1.08 to 1.32 V                           |
| CLK          | in        | VDDD   | 1 MHz, 50 % duty, high is the reset phase A                     |
| RST_N        | in        | VDDD   | Low for at least 5 µs after the supplies settle                 |
| IBIAS        | in        | VDDA   | 10 µA sourced into a diode-connected NMOS                       |
| VS           | in        | VDDA   | Stimulus level, 1.5 V; must not rise ahead of VDDA              |
| SDRV         | out       | VDDA   | Sensor common electrode, switched between VSS and VS            |
| SP, SN       | inout     | VDDA   | Sensor plates C+ and C−, charge-amplifier virtual grounds       |
| AOUTP, AOUTN | out       | VDDA   | Integrator nodes, analog level; at most 2 pF of capacitive load |
| BITS         | out       | VDDD   | Bitstream, one decision per cycle, registered on CLK rising     |

## 4. Contents

The folders hold the following.

| Folder     | Contents                                                                              |
|------------|---------------------------------------------------------------------------------------|
| circuits/  | One SPICE subcircuit a block on sg13_hv MOS, cap_cmim and rppd, and the top level     |
| rtl/       | The logic (reset synchroniser, phase decode, BITS register) in SystemVerilog          |
| layout/    | The drawing script of the charge-amplifier core (kit KLayout PCells)                 |
| benches/   | ngspice decks that the sign-off configurations run, and the logic's co-simulation include |
| letra/     | Python measurement code used by the benches' post scripts, the point runner and the record writer |
| tests/     | pytest tests of the measurement code, and the planted faults                          |
| signoff/   | Sign-off configurations, the copies of the locked limits, and the pending list        |
| sweeps/    | The crossings configuration that `make crossings` runs                                |
| doc/       | Design review, design failures, simulation cost, recorded runs and the layout plot    |
