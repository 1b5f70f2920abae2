# KITED

KITED is a square-law RF power detector IP on IHP SG13G2 for the transmit power-control loop of a 2.4 GHz wearable radio. It taps the 50 ohm line between a PA driver and its output stage, turns the 2.44 GHz carrier into an envelope voltage about 150 mV above ground at zero input, and covers -20 to -5 dBm within 1 dB of a square law from at most 160 uA. Two 4-bit pin codes trim the zero-input level (z) and the swing (s). Both are found once at 1.2 V and 27 C, then held.

## 1 Block diagram

The detector runs in weak inversion on a self-biased PTAT current set by rhigh, so its swing depends on a ratio of resistors and on the temperature alone. An undriven replica carries the same bias, and the difference of the two, folded three times, flows through a series resistor into a switched rhigh load.

```
rf ──┬── C_c ──┬── detector ── PMOS diode ══ PMOS copy x 3 ──┐
     │        C_sh   (gate: R_b from vgb)                    │ fold
 PA line      │                                              ├── R_s ──┬── load ── buffer ── vout ── 2 pF
             vss    replica ── PMOS diode ══ PMOS copy x 3 ──┤         │
                    (own C_c, C_sh, R_b)     NMOS sink mirror┘        R_L (swing DAC s)
                                             zero DAC z ─────┘
iref ── bias: reference mirrors, PTAT cell with start-up, enable ── vgb, vbz, vbb
```

The cells are listed below, one SPICE subcircuit a file under spice/.

| Cell | Content |
|---|---|
| kited_core | detector and replica with their gate networks, PMOS mirrors, NMOS sink mirror |
| kited_bias | reference mirrors, PTAT cell with start-up, enable inverter |
| kited_zdac | zero-input level current DAC |
| kited_sdac | series resistor and switched load DAC |
| kited_buf | PMOS-input five-transistor OTA follower |
| kited | top cell, wiring only |

## 2 Results

The sign-off table is written by `make signoff` to build/signoff/kited/spec/table.md. Every figure comes from the schematic. Rows not yet met are listed in signoff/pending with their reasons.

## 3 Use

Two commands serve a fresh machine. The first runs the main job, a trimmed sweep at typical that prints the output against power. The second passes the tests and the sign-off exactly as CI does.

    make trim
    bash .ci/run

`.ci/run` installs the distribution packages it needs, then runs `make check`, which runs the Tcl tests (`tclsh tests/all.tcl`) and `signoff run` on every configuration in signoff/.

## 4 Tools

The project needs ngspice with the IHP SG13G2 PDK under PDK_ROOT, tclsh 8.6 with tcltest, and `signoff`, the sign-off command installed on the design machines. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.
