# Guavel

Guavel is the transmit slice of an 850 nm VCSEL driver on ASAP7 at 0.7 V (0.665 to 0.735 V, 0 to 85 C). It takes 32-bit words at 500 MHz and drives 16 Gb/s NRZ modulation current into an AC-coupled laser. Every rising and every falling edge of the data gets two emphasis pulses of its own: the first, with zero setup, charges the laser's 1 pF of parasitic capacitance, and the second, later, cancels its relaxation ringing. This double-pulse asymmetric emphasis follows "17 Gb/s VCSEL Driver Using Double-Pulse Asymmetric Emphasis Technique in 90-nm CMOS for Optical Interconnection" (sections II and III). The design is pre-layout, on the kit's predictive models.

```
 d0..d7 (32:8 registers, CK2) -> ser8to2 (CK2, CK4) -> cml_mux2 (CK8 via ck8_buffer) -> D
 D -> main_replica -> predriver -> main_driver --------------------------+-> TXP -> pad, trace, 100 nF, bond wire -> VCSEL
 D -> edge_detector (RED) -> PG1r: delayer A -> delayer B -> pulse_switch -+   (bleed holds TXP's mean)
                          -> PG2r: pg_offset -> delayer A -> delayer B -> pulse_switch
 D -> edge_detector (FED) -> PG1f, PG2f as above -> pulse_switch -> pmos_mirror -> TXP
 bias: IREF -> vbi (driver, bleed, DACs); constant-swing replica loop -> vbn (CML tails)
```

## Status

Every block of the data path is a transistor subcircuit under `circuits/`, checked on its own benches at all five corners, and the whole transistor lane carries PRBS7 from the 32:8 stage's output registers through the slice, the pad, the package trace and the laser at every corner. The lane starts from a consistent state: every node at 0 V, supplies and IREF ramped up, the far end at its DC state, the clocks held while the bias settles. The sampler, the logic, the Python model, the OpenROAD flow, the wire-load study and the four faults are not built yet. In the sign-off run of commit 92e506a the lane carried PRBS7 with no error at every corner, woke in 0.72 to 0.74 ns, and the slow-corner eye was 66.7 % of OMA and 0.656 UI at its worst. The bias start-up misses its 2 ns at the slow corners (2.31 ns at worst). The lane's OMA drift after wake misses its 2 % at every corner (2.18 to 4.03 %): the first two checked bits follow the stale bits that the retimer puts out as it wakes, not data, and five recorded attempts moved the drift between corners without holding 2 % at all of them (design failures, section 8.6). `signoff/pending` lists every row that is not met and every part that is not built, with its reason.

## Results at tt

The figures below are from the whole sign-off run of commit 92e506a (`.ci/run` in a fresh clone), on the transistor schematic, except the far end's, which come from its own model. The lane ran at tt with the codes in `tests/cases/codes_tt.toml`.

| Figure | Value | Bench | Source |
|---|---|---|---|
| PRBS7 bit errors, bits checked | 0 of 164 | `lane` | schematic |
| Eye height | 67.0 % of OMA | `lane` | schematic |
| Eye width | 0.711 UI | `lane` | schematic |
| OMA | 1,213 uW | `lane` | schematic |
| Wake, idle exit to first correct bit | 0.73 ns | `lane` | schematic |
| Energy less laser bias | 1.76 pJ/bit | `lane` | schematic |
| OMA drift after wake | 3.04 % (limit 2 %, pending) | `lane` | schematic |
| Lane cost: time points, Newton iterations, CPU | 9,518, 33,350, 705 s | `lane` | schematic |
| Bias start-up to 0.5 %, idle | 1.80 ns | `bias_startup` | schematic |
| Delayer steps, tap 1 to 3 | 10.03, 9.82, 9.88 ps | `delayer` | schematic |
| Delayer span | 29.73 ps | `delayer` | schematic |
| Least CML swing of the nine swing benches | 333.1 mV | `swing_*` | schematic |
| Least mirror and tail headroom at HSUM_MAX = 15 | 133.6, 145.4 mV | `txp_headroom` | schematic |
| Largest pulse current at code 15 | 2.361 mA | `mirror_pulse` | schematic |
| PG1r and PG1f start less main edge at TXP | -1.75, +1.73 ps | `main_align` | schematic |
| PG2 start from the main edge at offset 7, tap A 3 | 228.1 ps | `pulse_timing` | schematic |
| CK8 duty-cycle error, worst of 12 seeds | 1.11 ps | `ck8_mismatch` | schematic |
| Trace loss and abs(Z0) at 8 GHz | 2.996 dB, 50.0 ohm | `farend` | model |
| VCSEL bandwidth at 4 mA | 8.997 GHz | `farend` | model |

The eyes below are from three lane runs at tt of commit af21390, each `signoff sim signoff/guavel.toml lane --corner tt` with `LANE_CODES` set to `tests/cases/codes_off.toml` (emphasis off), `codes_pg1.toml` (PG1 only) and `codes_tt.toml` (all four pulses), as `make eyes` runs them, on the transistor schematic.

| Codes | Bit errors | Eye height | Eye width | OMA |
|---|---|---|---|---|
| Emphasis off | 0 of 164 | 60.2 % | 0.646 UI | 1,193 uW |
| PG1 only | 0 of 164 | 63.1 % | 0.621 UI | 1,221 uW |
| All four pulses | 0 of 164 | 67.0 % | 0.711 UI | 1,213 uW |

![Optical eyes at tt](doc/plots/eyes_tt.png)

The tt codes were confirmed on the transistor lane in twenty-one runs: the codes of the behavioural search, whose heights exceed the register block's clamp (HSUM_MAX = 15), and twenty code sets within it. `tests/cases/codes_tt.toml` lists every run and its score. The datasheet (`doc/datasheet.rst`) gives every figure at every corner.

## Set-up and use

`signoff` is a tool that the project needs: it runs the project's benches at every corner and holds each figure to the specification and to the project's own rows. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine of the project's kind (ngspice, OpenVAF, the ASAP7 kit and `signoff` on PATH), each of these commands does all of its own set-up (Python packages from `requirements.txt`, the VCSEL model compiled from source):

```
make lane    # the lane at tt, printing its figures and its cost
make test    # unit tests, then signoff run signoff/guavel.toml, which prints the pending list
```

`.ci/run` installs the system packages it uses and runs `make test`. Other targets: `make eyes` (the tt eye with emphasis off, PG1 only and all four pulses, and `doc/plots/eyes_tt.png`), `make corners` (the lane at ss_hot and ff_cold), `make sweep` (the code search on the behavioural lane, outside sign-off), `make plots` (channel loss), `make tables` (gm/ID and CML delay tables from ngspice sweeps), `make trace` (the trace ladder from its RLGC constants).

The behavioural lane (`benches/behavioural/lane_behavioural.py`) builds the signed lane's deck with every block replaced by a behavioural model and the kit's register by a stand-in. It serves code searches only; the signed lane refuses any subcircuit that is not from the transistor netlist.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `top/guavel_tx.sp`, the slice that joins them |
| `farend/` | pad, RLGC trace, coupling, bond wire, rate-equation VCSEL in Verilog-A, photodiode and TIA |
| `benches/` | block decks, bench scripts, lane bench, measurement code, sizing tables; `behavioural/` holds the behavioural lane and the code search |
| `model/` | the trace's S21 and pulse response from its RLGC constants |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, cases the project wrote (`cases/`) |
| `doc/` | datasheet, design review, design failures, plots |
