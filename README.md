# KITED

KITED is a square-law RF power detector IP on IHP SG13G2 for the transmit power-control loop of a 2.4 GHz wearable radio. It taps the 50 ohm line between a PA driver and its output stage, turns the 2.44 GHz carrier into an envelope voltage about 150 mV above ground at zero input, and covers -20 to -5 dBm within 1 dB of a square law from at most 160 uA. Two 4-bit pin codes trim the zero-input level (z) and the swing (s). Both are found once at 1.2 V and 27 C, then held.

## 1 Block diagram

The detector runs in weak inversion on a self-biased PTAT current set by rhigh, so its swing depends on a ratio of resistors and on the temperature alone. An undriven replica carries the same bias, and the difference of the two, copied 1:1 by PMOS mirrors and a cascoded NMOS sink, flows through a series resistor into a switched rhigh load.

```
rf ── C_c ──┬── detector ── PMOS diode ══ PMOS copy ──────────────────┐
           C_sh  (gate: R_b from vgb)                                │ fold
            │                                                        ├── R_s ──┬── load ── buffer ── vout ── 2 pF
           vss   replica ── PMOS diode ══ PMOS copy ── NMOS sink ════┤         │
                 (own C_c, C_sh, R_b)                                │        R_L (swing DAC s)
                                                  zero DAC z ────────┘
iref ── bias: reference mirrors, PTAT cell with start-up, enable ── vgb, vbz, vbb
```

The cells are listed below, one SPICE subcircuit a file under spice/.

| Cell | Content |
|---|---|
| kited_core | detector and replica with their gate networks, PMOS mirrors, NMOS sink mirror |
| kited_bias | reference mirrors, PTAT cell with start-up, vgb diode with start-up boost, enable inverter |
| kited_zdac | zero-input level current DAC |
| kited_sdac | series resistor and switched load DAC |
| kited_buf | PMOS-input five-transistor OTA follower |
| kited | top cell, wiring only |

## 2 Results

The table below gives each row of the specification at the three sign-off corners (tt: 1.2 V, 27 C; slow: ss with wcs passives, 1.08 V, 0 C; fast: ff with bcs passives, 1.32 V, 85 C) and the worst of the mismatch samples where a row has them. Every figure comes from the schematic, in the run `signoff run signoff/kited.toml` that `make check` makes, and the trimmed rows use the codes that each corner's part trimmed to at 1.2 V and 27 C. The run writes the full table to build/signoff/kited/spec/table.md.

| Row | Limit | tt | slow | fast | Mismatch, worst | Status |
|---|---|---|---|---|---|---|
| Law error, -20 to -5 dBm (dB) | 1.0 max | 0.08 | 0.10 | 0.50 | | met |
| Output above zero at -5 dBm, typical (mV) | 150 min | 202.1 | | | | met |
| Smallest step, no RF to -5 dBm (mV) | 1.0 min | 6.15 | 6.43 | 3.43 | | met |
| Gain hold at -8 dBm (dB) | within 2 | -0.04 | +0.07 | -0.96 | -1.56 (tt, 85 C) | met |
| Zero-input level after trim (mV) | 120 to 180 | 153.8 | 141.8 | 167.6 | 144.9 to 158.7 | met |
| Untrimmed zero level, z = s = 8 (mV), stretch | 130 to 170 | 163.7 to 184.6 | 173.5 to 197.2 | 165.3 to 179.9 | 8 samples a corner | missed (stretch) |
| Rise time, 10 to 90% (ns) | 60 max | 42.1 | 49.3 | 37.8 | | met |
| Rise time, stretch (ns) | 35 max | 42.1 | 49.3 | 37.8 | | missed (stretch) |
| Input shunt resistance (kohm) | 1.5 min | 26.5 | 30.9 | 22.2 | | met |
| Buffer phase margin into 2 pF (deg) | 60 min | 63.3 | 66.2 | 64.7 | | met |
| Supply current, enabled (uA) | 160 max | 103.0 | | | | met |
| Power-down current, reference excluded (nA) | 200 max | | | 41.8 | | met |
| Wake to 1% of the zero level (us) | 2.0 max | 0.66 | 0.70 | 0.51 | | met |
| Bias start-up to 90% (us) | 1.0 max | 0.22 | 0.55 | 0.05 | | met |
| Model against transistors (dB) | 0.5 max | | | | | model not built, pending |

The mismatch run holds eight fixed-seed samples at tt and at 0 and 85 C. The trim ended at s = 9, z = 6 at tt, s = 6, z = 6 at slow and s = 13, z = 5 at fast. The untrimmed stretch row stays unmet, because R_L follows the sheet resistance of rhigh while the reference share of the zero current does not. Rows not yet met, and every part not built yet, are listed in signoff/pending with their reasons, and doc/design_notes.rst keeps the design failures and their fixes. doc/design_review.rst lists the cases found in the plan and the test that covers each.

## 3 Use

Two commands serve a fresh machine. The first runs the main job, a trimmed sweep at typical that prints the output against power. The second is the test command, which runs the Tcl tests and the sign-off exactly as CI does.

    make trim
    make check

`make check` runs the Tcl tests (`tclsh tests/all.tcl`, whose last line is 'N passed, N failed') and `signoff run` on every configuration in signoff/, then prints signoff/pending. `.ci/run` installs the distribution packages it needs and then calls `make check`.

## 4 Tools

The project needs ngspice with the IHP SG13G2 PDK under PDK_ROOT, tclsh 8.6 with tcltest, and `signoff`, the sign-off command installed on the design machines. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.
