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

Every block of the data path and the loopback sampler is a transistor subcircuit under `circuits/`, checked on its own benches at all five corners. The logic (`rtl/`, SystemVerilog) serialises the words, runs the sequencer, the PRBS7 generator and checker, the registers and the trainer, and trains the pulse codes itself against the sampler's decisions. Its bench (`tb/`) runs the RTL in Icarus under cocotb, closed around the Python model (`model/`), through 17 cases with known outcomes and a reset test. At each corner the model bench trains the RTL on the model of block figures measured at that corner, and the whole transistor lane carries the RTL's PRBS7 words from the 32:8 stage's output registers through the slice, the pad, the package trace and the laser with the codes so trained, and compares its eye with the model's eye of the same bits. In the sign-off run of commit 5df8bda the lane carried PRBS7 with no error at all five corners, woke in 0.72 to 0.74 ns, and its eye was 57.1 to 67.3 % of OMA and 0.616 to 0.711 UI wide. The idle exit comes after the bias start-up ends, vbi moves at most 0.30 % after it and the OMA drift after wake is at most 1.38 %. The main sink keeps 80 to 87 % of its current at TXP's lowest point against the project's 98 %, the 20-seed mismatch bench misses its pulse, headroom and share rows, and the bias start-up misses its 2 ns at tt and the slow corners, all with their recorded attempts in the design failures. Training from reset took 71.5 to 114.6 us and the trained codes score 67.4 to 87.5 % of the model's own search, under the project's 90 %, with the model's eye at 1e-12 at 38.9 to 48.4 %. A planted fault, the main tail drawn at half its fins, is caught by the model's eye at the fast corners. At one crossed corner outside the locked five (ss, 85 C, 0.665 V, R and C -15 %) the edge detector and the pulse switch's XOR swing under 300 mV (datasheet, section 11). The OpenROAD flow, the wire-load study and three of the four faults are not built yet. `signoff/pending` lists every row that is not met and every part that is not built, with its reason.

## Results at every corner

The figures below are from the whole sign-off run of commit 5df8bda (`.ci/run` in a fresh clone, 49 minutes and 349 CPU-minutes on 8 cores). Each lane run used the codes that the RTL trained on the model at its corner (datasheet, section 5) and the words of the RTL's pattern generator. Model figures are estimates from block figures measured on the transistor schematic at the same corner, and training figures come from the RTL in Icarus on that model. The sampler's figures are the same as in the run of commit 30360ef.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 | 0 | `lane` | schematic |
| Bits checked | >= 127 | 164 | 164 | 164 | 164 | 164 | `lane` | schematic |
| Eye height (% of OMA) | >= 45 slow | 67.3 | 64.5 | 66.0 | 62.6 | 57.1 | `lane` | schematic |
| Eye width (UI) | >= 0.55 slow | 0.698 | 0.711 | 0.697 | 0.698 | 0.616 | `lane` | schematic |
| OMA (uW) |  | 1,219 | 1,094 | 1,204 | 1,205 | 1,153 | `lane` | schematic |
| Wake (ns) | <= 3 | 0.73 | 0.74 | 0.74 | 0.72 | 0.72 | `lane` | schematic |
| Energy less laser bias (pJ/bit) | <= 5 tt | 1.74 | 1.39 | 1.38 | 2.19 | 2.23 | `lane` | schematic |
| OMA drift after wake (%) | <= 2 | 0.74 | 1.06 | 1.38 | 0.05 | 0.58 | `lane` | schematic |
| vbi's largest move after the request (%) | <= 0.5 | 0.218 | 0.153 | 0.150 | 0.289 | 0.298 | `lane` | schematic |
| Model eye of the same bits, height (%) |  | 70.2 | 68.8 | 68.8 | 65.0 | 60.0 | `lane` | model |
| Model eye of the same bits, width (UI) |  | 0.734 | 0.749 | 0.731 | 0.712 | 0.641 | `lane` | model |
| Model error, height (%) | <= 20 | 4.3 | 6.6 | 4.2 | 3.9 | 4.9 | `lane` | model and schematic |
| Model error, width (%) | <= 20 | 5.1 | 5.3 | 4.9 | 2.1 | 4.1 | `lane` | model and schematic |
| Lane CPU, ngspice (s) |  | 1022 | 1003 | 1031 | 1064 | 1018 | `lane` | schematic |
| Lane block run CPU (s) |  | 313 | 333 | 347 | 353 | 343 | `lane` | schematic |
| Training from reset (us) | <= 200 | 104.9 | 114.6 | 76.7 | 71.5 | 73.1 | `model` | RTL on the model |
| Retraining after idle (us) | goal 20 | 12.8 | 13.6 | 14.0 | 11.8 | 13.2 | `model` | RTL on the model |
| Training crosses | <= 64 | 60 | 62 | 38 | 38 | 38 | `model` | RTL on the model |
| Trained score against the model's search (%) | >= 90 (pending) | 78.3 | 79.7 | 87.5 | 75.7 | 67.4 | `model` | model |
| Model eye height at 1e-12 (% of OMA) | >= 30 | 45.8 | 43.0 | 48.4 | 41.1 | 38.9 | `model` | model |
| Model eye width at 1e-12 (UI) |  | 0.377 | 0.372 | 0.430 | 0.333 | 0.283 | `model` | model |
| Model ISI-only eye height, peak distortion (%) |  | 67.1 | 66.8 | 69.8 | 63.2 | 62.0 | `model` | model |
| Full PG2 codes against their sum (ps) | <= 2 ss, ff | n/a | 1.42 | 1.36 | 0.89 | 0.82 | `model` | schematic |
| Sampler offset after trim, worst of 20 (mV) | <= 12 | 1.77 | 1.77 | 2.45 | 3.14 | 2.11 | `sampler` | schematic |
| Sampler offset before trim, largest (mV) |  | 109.1 | 108.9 | 110.2 | 108.4 | 107.1 | `sampler` | schematic |
| Delayer step, largest (ps) | <= 16 | 9.88 | 13.30 | 13.02 | 7.14 | 7.26 | `delayer` | schematic |
| Delayer span (ps) | >= 12 | 29.73 | 39.25 | 38.37 | 22.12 | 22.39 | `delayer` | schematic |
| Bias start-up to 0.5 %, idle (ns) | <= 2 (pending) | 2.17 | 2.74 | 2.77 | 1.68 | 1.60 | `bias_startup` | schematic |
| Mirror headroom at HSUM_MAX (mV) | >= 100 | 144.3 | 120.9 | 112.4 | 180.6 | 190.1 | `txp_headroom` | schematic |
| Tail headroom at HSUM_MAX (mV) | >= 100 | 144.6 | 127.0 | 118.6 | 172.1 | 179.1 | `txp_headroom` | schematic |
| Main sink at TXP's lowest point (% of mean) | >= 98 (pending) | 82.7 | 79.8 | 80.8 | 86.5 | 82.9 | `txp_headroom` | schematic |
| Largest pulse current at code 15 (mA) | <= 2.5 | 2.271 | 2.121 | 2.178 | 2.393 | 2.322 | `mirror_pulse` | schematic |
| CK8 duty-cycle error, 12 seeds (ps) | <= 1.5 | 1.11 | 1.17 | 1.13 | 1.07 | 1.12 | `ck8_mismatch` | schematic |
| Least CML swing of the swing benches (mV) | >= 300 | 333.1 | 313.0 | 316.2 | 349.6 | 330.8 | `swing_*` | schematic |

The logic bench runs once, on no corner: in the same run 16 of its 17 cases passed and `train_recorded` stayed a listed miss (81.5 % of the search against its 90 %, the shortfall of `training_vs_search`), the reset test found no unknown output, and it took 225.3 CPU-s against 300. Training on the recorded ss_hot block figures there took 80.7 us in 38 crosses.

The far end's own model (bench `farend`, tt) gives 2.996 dB of trace loss and 50.0 ohm at 8 GHz, and 8.997 GHz of VCSEL bandwidth at 4 mA.

The eyes below are from three lane runs at tt of commit af21390, each `signoff sim signoff/guavel.toml lane --corner tt` with `LANE_CODES` set to `tests/cases/codes_off.toml` (emphasis off), `codes_pg1.toml` (PG1 only) and `codes_tt.toml` (all four pulses), as `make eyes` runs them, on the transistor schematic.

| Codes | Bit errors | Eye height | Eye width | OMA |
|---|---|---|---|---|
| Emphasis off | 0 of 164 | 60.2 % | 0.646 UI | 1,193 uW |
| PG1 only | 0 of 164 | 63.1 % | 0.621 UI | 1,221 uW |
| All four pulses | 0 of 164 | 67.0 % | 0.711 UI | 1,213 uW |

![Optical eyes at tt](doc/plots/eyes_tt.png)

The tt codes of these eyes were confirmed on the transistor lane in twenty-one runs before the model existed, and `tests/cases/codes_tt.toml` lists every run and its score. The datasheet (`doc/datasheet.rst`) gives every figure at every corner, the sampler, the model's budget and the crossed corners.

## Set-up and use

`signoff` is a tool that the project needs: it runs the project's benches at every corner and holds each figure to the specification and to the project's own rows. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine of the project's kind (ngspice, OpenVAF, Icarus Verilog, Verilator, Yosys, the ASAP7 kit and `signoff` on PATH), each of these commands does all of its own set-up (Python packages from `requirements.txt`, cocotb among them, and the VCSEL model compiled from source):

```
make lane    # the lane at tt, printing its figures and its cost
make logic   # the logic bench: the RTL in Icarus, closed around the model
make test    # lint, unit tests, then signoff run signoff/guavel.toml, which prints the pending list
```

`.ci/run` installs the system packages it uses and runs `make test`. Other targets: `make lint` (every RTL module in Verilator with -Wall, and the whole logic read into Yosys with read_slang), `make eyes` (the tt eye with emphasis off, PG1 only and all four pulses, and `doc/plots/eyes_tt.png`), `make corners` (the lane at ss_hot and ff_cold), `make sweep` (the code search on the behavioural lane, outside sign-off), `make plots` (channel loss), `make tables` (gm/ID and CML delay tables from ngspice sweeps), `make trace` (the trace ladder from its RLGC constants), `make crossed` (each block's cheapest bench at the crossed corners, outside CI), `make compare` (the emphasis schemes against data rate on the model, `doc/plots/emphasis_rates.png`).

The behavioural lane (`benches/behavioural/lane_behavioural.py`) builds the signed lane's deck with every block replaced by a behavioural model and the kit's register by a stand-in. It serves code searches only; the signed lane refuses any subcircuit that is not from the transistor netlist.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `top/guavel_tx.sp`, the slice that joins them |
| `farend/` | pad, RLGC trace, coupling, bond wire, rate-equation VCSEL in Verilog-A, photodiode and TIA |
| `benches/` | block decks, bench scripts, lane bench, measurement code, sizing tables; `behavioural/` holds the behavioural lane and the code search |
| `model/` | the eye model: block figures, drive current, far end, rate equations, peak distortion, noise budget and code search; the trace's S21 and ladder; the loopback's decisions and the Python reference of the trainer |
| `rtl/` | the logic in SystemVerilog, one module a file, top `guavel_logic` |
| `tb/` | the logic bench (cocotb on Icarus), its harnesses, analytic eyes and cases, the reset test, the training runner of the model and lane benches, and unit benches of the RTL (`unit/`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, cases the project wrote (`cases/`) |
| `doc/` | datasheet, design review, design failures, plots |
