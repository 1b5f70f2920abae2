# KITED

KITED is a square-law RF power detector IP on IHP SG13G2 for the transmit power-control loop of a 2.4 GHz wearable radio. It taps the 50 ohm line between a PA driver and its output stage (pin rf) or the PA output itself (pin rfpa, 15 dB weaker), turns the 2.44 GHz carrier into an envelope voltage about 150 mV above ground at zero input, and covers -20 to -5 dBm at the line tap within 1 dB of a square law from at most 160 uA. Two 4-bit pin codes trim the zero-input level (z) and the swing (s). Both are found once at 1.2 V and 27 C, then held. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

The detector runs in weak inversion on a self-biased PTAT current set by rhigh, and its load is rhigh too, so the sheet resistance cancels from its swing. An NMOS in triode at the grounded end of the load carries a quarter of it at 27 C and rises with temperature as rhigh falls, which holds the load flat and part of the swing that the weak-inversion law loses as the part warms. An undriven replica carries the same bias, and both drains are cascoded from a bias stack that holds them near vgb. The difference of the two currents, copied 1:1 by PMOS mirrors and a cascoded NMOS sink, flows through a series resistor into a switched load. The user drives rf or rfpa and ties the other pin to vss. With the avg pin high, a low-pass of about 1 us lies between the load and the buffer, which narrows the noise band for low-power readings. Every device is sg13_lv MOS, rhigh or cap_cmim.

```
rf ───── C_c ──┬── detector ─ cascode ─ PMOS diode ══ PMOS copy ───────┐
rfpa ─── C_pa ─┤  (gate: R_b from vgb)   (gate vbc)                    │ fold
              C_sh                                                     ├── R_s ──┬── load ── avg filter ── buffer ── vout ── 2 pF
               │  replica ─ cascode ─ PMOS diode ══ PMOS copy ── NMOS sink ══┤     │
              vss (own C_c, C_pa, C_sh, R_b, all to vss)                 │    R_L (swing DAC s)
                                                      zero DAC z ────────┘     │
                                                                     temperature segment, gate vbt
iref ── bias: reference mirrors, PTAT cell with start-up, vgb and cascode stacks, enable ── vgb, vbc, vbz, vbb, vbt
```

The cells are listed below, one SPICE subcircuit a file under spice/.

| Cell | Content |
|---|---|
| kited_core | detector and replica with their cascodes and the gate network of both taps, PMOS mirrors, NMOS sink mirror |
| kited_bias | reference mirrors, PTAT cell with start-up, vgb diode with start-up boost, detector cascode bias, gate bias of the load's temperature segment, enable inverter |
| kited_zdac | zero-input level current DAC |
| kited_sdac | series resistor, switched rhigh load DAC and its NMOS temperature segment |
| kited_avg | averaging filter (NMOS resistor and MIM low-pass of about 1 us) and its mode switches |
| kited_buf | PMOS-input five-transistor OTA follower |
| kited | top cell, wiring only |

## 2 Results

The table below gives each row of the specification at the three sign-off corners (tt: 1.2 V, 27 C; slow: ss with wcs passives, 1.08 V, 0 C; fast: ff with bcs passives, 1.32 V, 85 C) and the worst of the mismatch samples where a row has them. Every figure comes from the run `signoff run signoff/kited.toml` that `make check` makes, here `signoff run signoff/kited.toml` on the commit that put every resistor on rhigh, with the zero DAC at 10% PTAT current. In that run kited_core is the extracted netlist of its drawn layout (capacitance only) and the other cells are their schematics, which the Netlist column marks as extracted core. signoff's own table (build/signoff/kited/spec/table.md) labels these rows "met on the schematic". Its notes name the five cells that were simulated from their SPICE netlists, and kited_core is not among them. Line-tap rows are read with rfpa tied to vss. The trimmed rows use the codes that each corner's part trimmed to at 1.2 V and 27 C.

| Row | Limit | tt | slow | fast | Mismatch, worst | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Law error, -20 to -5 dBm (dB) | 1.0 max | 0.19 | 0.17 | 0.29 | | extracted core | met |
| Output above zero at -5 dBm, typical (mV) | 150 min | 208.8 | | | | extracted core | met |
| Smallest step, no RF to -5 dBm (mV) | 1.0 min | 6.17 | 6.44 | 4.63 | | extracted core | met |
| Gain hold at -8 dBm (dB) | within 2 | +0.03 | +0.17 | -0.84 | -0.75 (tt, 85 C) | extracted core | met |
| Zero-input level after trim (mV) | 120 to 180 | 146.9 | 144.8 | 155.2 | 145.8 to 157.6 | extracted core | met |
| Untrimmed zero level, z = s = 8 (mV), stretch | 130 to 170 | | | | 130.3 to 169.9, 8 samples a corner | extracted core | met (stretch) |
| Rise time, 10 to 90% (ns) | 60 max | 29.9 | 29.8 | 29.9 | | extracted core | met |
| Rise time, stretch (ns) | 35 max | 29.9 | 29.8 | 29.9 | | extracted core | met (stretch) |
| Input shunt resistance (kohm) | 1.5 min | 10.3 | 11.9 | 8.7 | | extracted core | met |
| Buffer phase margin into 2 pF (deg) | 60 min | 68.4 | 70.9 | 66.9 | | schematic (buffer alone) | met |
| Supply current, enabled (uA) | 160 max | 100.7 | | | | extracted core | met |
| Power-down current, reference excluded (nA) | 200 max | | | 44.0 | | extracted core | met |
| Wake, en rising with avg low, to within 1% of the settled zero-input level, no RF (us) | 2.0 max | 0.98 | 1.13 | 0.83 | | extracted core | met |
| Bias start-up to 90% (us) | 1.0 max | 0.32 | 0.49 | 0.17 | | extracted core | met |
| Model against transistors (dB) | 0.5 max | 0.19 | | | | model against extracted core | met |

The drawn core is also judged alone in signoff/core.toml: zero DRC errors in the kit's KLayout deck, an LVS match against spice/kited_core.spice, and its input shunt resistance at 2.44 GHz (10.4, 11.6 and 8.7 kohm at tt, slow and fast against 1.5 kohm minimum, from `signoff run signoff/core.toml` in the fresh-clone CI run of the core revision on the extracted core, with copies of the vgb diode and the cascode bias stack and a resistor near the swing DAC's typical trim as its bench). A planted layout fault, the replica units contacted under the detector's gate track, is caught there by LVS. The layout is 74.0 um by 120.2 um (8,897 um2) and is shown below.

![Core layout](doc/datasheet_layout.png)

The project holds rows of its own, from the design reviews. They are given below from the same run, on the extracted core (the phase margin on the buffer's schematic).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Law error with the zero code two steps below its trim (dB) | 1.0 max | | | 0.68 | met |
| Output less the load node at -5 dBm (mV) | within 1 | | +0.60 | | met |
| Buffer alone, output less input at 0.37 V (mV) | within 1 | | -0.08 | | met |
| Buffer compression, gain from -8 to -5 dBm over no RF to -14 dBm | 0.98 min | 1.009 | 1.007 | 1.013 | met |
| Buffer phase margin into 2 pF (deg) | 63 min | 68.4 | 70.9 | 66.9 | met |
| 1 dB at -20 dBm over rms output noise, 1 kHz to 10 MHz | 1.5 min | 2.47 | 2.96 | 1.83 | met |
| Noise ratio at typical, stretch | 2.5 min | 2.47 | | | missed (stretch) |
| Output excursion, 80 mV supply droop in 20 ns under -8 dBm (mV) | 10 max | 7.3 | 8.5 | 7.4 | met |
| Swing shift per 100 mV of supply (dB) | within 0.1 | 0.059 | 0.085 | 0.062 | met |
| Input capacitance at rf (fF) | 260 max | 221 | 236 | 208 | met |
| Power read back with the stored zero and swing, worst of -14 to -5 dBm (dB) | within 2 | +0.16 | -0.64 | -0.84 | met |
| Power read back with the zero read at the corner, worst of -20 to -5 dBm (dB) | within 2 | +0.16 | +0.46 | -1.34 | met |
| Power read at -14 dBm from the 27 C trim, mismatch at 0 and 85 C (dB) | within 2 | -0.59 to +0.27 | | | met |
| Gain hold at fast with the supply at 1.08 V (dB) | within 2 | | | -1.25 | met |
| Supply current at every corner (uA) | 160 max | 100.7 | 74.1 | 158.4 | met |
| Rise time with 30% margin (ns), stretch | 42 max | 29.9 | 29.8 | 29.9 | met (stretch) |
| Gain hold with 30% margin, mismatch at 0 and 85 C (dB), stretch | within 1.4 | -0.75 to +0.46 | | | met (stretch) |
| Gain hold with 30% margin at fast and 1.08 V (dB), stretch | within 1.4 | | | -1.25 | met (stretch) |
| PA-output tap law error, -5 to +10 dBm (dB) | 1.0 max | 0.17 | 0.13 | 0.26 | met |
| PA-output tap gain hold at +7 dBm (dB) | within 2 | +0.03 | +0.17 | -0.83 | met |
| Input shunt resistance at rfpa (kohm) | 5 min | 312 | 359 | 261 | met |
| Input capacitance at rfpa (fF) | 200 max | 53 | 58 | 48 | met |
| Model as shipped against transistors at the PA-output tap (dB) | 0.5 max | 0.19 | | | met |
| Averaging time constant, 10 to 90% of a no-RF zero-code step (us) | 1.54 to 2.86 | 2.17 | 2.46 | 2.05 | met |
| Averaging mode, 1 dB at -20 dBm over rms output noise, 1 kHz to 10 MHz | 4.5 min | 9.23 | 11.36 | 6.25 | met |
| Averaging mode, settled no-RF output less the fast mode's (mV) | within 0.5 | +0.011 | +0.004 | +0.048 | met |

The mismatch run holds eight fixed-seed samples at tt and at 0 and 85 C. The trim ended at s = 6, z = 9 at tt, s = 4, z = 10 at slow and s = 8, z = 9 at fast, at both taps. With the zero read at the corner the swing moves +0.46 dB at 0 C and -0.81 dB at 85 C (mismatch mean at tt; -0.0171 and -0.0139 dB/K) and the zero -0.9 and +2.9 mV; the datasheet publishes these coefficients and the model carries its own fit of them. Below -14 dBm the stored zero does not read the power at the slow corner (-5.5 dB at -20 dBm), so a loop reads the zero before each burst there. One stretch row stays unmet: the noise ratio at tt misses by 1% (2.47 against 2.5), because the PMOS mirrors and the sink's cascode bias add about as much noise as the detector pair's shot noise. The crossing runs (`make crossings`, doc/crossings.rst) were made on the extracted core of this revision: every binding row and every row of the project's own that they run holds there, the stored-trim read-back at -14 dBm among them (-1.68 dB with bcs and -1.89 dB with wcs passives at fast transistors, 85 C and 1.08 V), so that row has left signoff/pending. In the averaging mode (avg high) the time constant reads 2.17, 2.46 and 2.05 us at tt, slow and fast, the noise ratio rises to 9.23, 11.36 and 6.25, and the settled no-RF output stays within 0.05 mV of the fast mode's. Its RF records (`make records`, doc/records.rst) were made outside CI and meet the agreement (-0.032 mV at -5 dBm), switching and overload (+0.020 dB) criteria, while the switching record's own precondition (the filter within 0.01 dB of the output 5 us after the carrier starts) is missed at 2.27 dB, so the switch dips 34.7 mV and settles in 2.63 us. signoff/pending lists that miss. doc/design_notes.rst keeps the design failures and their fixes. doc/design_review.rst lists the cases found in the plan and the test that covers each.

## 3 Use

Two commands serve a fresh machine. The first runs the main job: it trims a typical part on the transistor circuit (the extracted core and the other cells' schematics) and prints its codes, the stored V0 and S8, the readings used and the trimmed output against power. The second is the test command, which runs the Tcl tests, the model's testbench and the sign-off exactly as CI does.

    make trim
    make check

`tclsh trim/kited_trim.tcl --help` lists the trim command's options. `--tap pa` trims and sweeps the part at the PA-output tap (rf tied to vss), 15 dB higher than the line tap, and `--mode avg` runs the final sweep in the averaging mode, whose readings hold the carrier for 7 us instead of 160 ns. The search always runs in the fast mode, because both modes settle to the same zero level. Each reading is printed as it lands, and the sweep's levels run side by side, one ngspice process a level, up to `--jobs N` at once (the core count by default, `make trim JOBS=3 TAP=pa MODE=avg`). With three jobs on the extracted core, and while the RF records ran beside it, `make trim` took 5.3 minutes at the line tap and 5.4 minutes at the PA-output tap, and both trimmed to s = 6, z = 9, the codes of the sign-off run's tt part. With `MODE=avg` at the line tap it took 73 minutes, 34 to 38 minutes a reading against about 35 s in the fast mode. Its output above the zero level read 0.2 to 0.4% higher than the fast sweep from -20 to -5 dBm, which is the tail that the fast readings carry (design notes, section 9.3). `--model` trims the real-number model instead, and `--callback FILE` trims through any reading procedure, such as a lab bench, whose sweep runs side by side only when `--jobs` is given. `make model` runs the model's self-checking testbench (model/kited_tb.sv) in Icarus and in Verilator, and each run's last summary line is 'N passed, N failed'. `make records` runs the averaging mode's RF records (agreement at -5 dBm, switching under a carrier, overload at the PA-output tap) outside CI and writes doc/records.rst from them. `make datasheet-plots` redraws the datasheet's plots from the last sign-off run.

The law and hold benches take `--tap pa`, which trims the part at the PA-output tap (rf tied to vss) at +7 dBm and reads it 15 dB higher than the line tap. The `pa` bench of signoff/kited.toml is the law bench in that mode.

`make crossings` runs the shortest bench of each block, and the trimmed benches, at the process, passive and supply crossings that the specification's ranges allow. It is not part of CI, and doc/crossings.rst records its last run.

`make layout` draws the core with Magic into build/layout/kited_core.gds, `make extracted` extracts it (`signoff extract`) and folds its parallel fingers into build/layout/kited_core.spice, the netlist every bench simulates, and `make layout-plot` redraws doc/datasheet_layout.png. `make test` and `make check` run these first, because tests/devices.test reads the extracted netlist beside every cell under spice/ and fails on any device other than sg13_lv_nmos, sg13_lv_pmos, rhigh and cap_cmim.

`make check` runs the Tcl tests (`tclsh tests/all.tcl`, whose last line is 'N passed, N failed'), the model's testbench and `signoff run` on every configuration in signoff/, then prints signoff/pending. `.ci/run` installs the distribution packages it needs and then calls `make check`.

## 4 Tools

The project needs ngspice with the IHP SG13G2 PDK under PDK_ROOT, tclsh 8.6 with tcltest, Icarus Verilog 13, Magic and Netgen, a Python with the klayout module (PYTHON_EXE), and `signoff`, the sign-off command installed on the design machines. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.
