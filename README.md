# cowbird-ref

cowbird-ref is an auto-zeroed 1.05 V bandgap reference macro for the
SKY130 analog domain of an optical-link transceiver. It runs from a 3.0 to
3.6 V analog supply (VDDA) over -40 to 125 C and drives 1.05 V into the
2 pF load of the laser-bias and receiver-threshold DACs. A current-mode
core of pnp_05v5 diodes (1:8) and res_high_po resistors is held by a
folded-cascode error amplifier, whose offset is stored on a MIM capacitor
in each 32 us auto-zero period. A SystemVerilog sequencer on the 1.8 V
logic supply (VDDL), clocked at 1 MHz, runs power-down, wake-up and the
auto-zero phases through level shifters. In power-down VREF is pulled to
ground.

The whole macro is built at transistor level (schematic). No block is
drawn yet, and every figure below comes from the schematic.

## 1 Block diagram

```
 VDDA ─┬───────────────┬──────────┬──────────┬──────────────┐
       │ core_mirror   │          │          │              │
   master (4 units)  leg A      leg B      leg out        bias leg ─► nbias ─► ota, buffer
       │ pg            │          │          │
   hold: MN ◄─ ng    pnp_array  pnp_array   res_array ─► tap vbg ─► buffer ─► VREF (2 pF)
       ▲   C_hold     (Q1)       (R1 + 8 Q8)
       │ S4                │          │
      ota ◄─(+)─────────── A          │
        ◄─(-)─ inn ─ C_os ─ plate ─ S2 to A (zero), S3 to B (amplify)
        └── S1: out to inn (zero)
   startup: injects into ng until vbg > A, then raises alive

 CLK, PD ─► sequencer (VDDL) ─► level shifters ─► pd_a, S1 to S4 (VDDA)
 alive ─► down-shifter ─► sequencer ─► READY
```

The diode legs A and B set the current VT ln 8 / R1 + VBE / R2 in every
leg, and the tap of the output leg's string gives VREF. The error
amplifier holds A equal to B by driving the gate ng of the native master
sink. In the zero phase (S1, S2) the amplifier follows A and C_os stores
its offset; in the amplify phase (S3, S4) C_os sits between B and the
inverting input, and C_hold keeps ng while the amplifier zeroes. The buffer
sits outside the loop.

## 2 Results

The table gives each row of the specification at the three corners: tt
(3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high R and C) and ff_hot (ff,
3.6 V, 125 C, low R and C). Every figure comes from the schematic, from
`signoff run signoff/bandgap.toml` as CI runs it, and names its bench.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|-----|-------|----|---------|--------|-------|
| function_typ, VREF at tt | 1.0185 to 1.0815 V | 1.0492 | | | tran |
| function, VREF | 1.0185 to 1.0815 V | 1.0492 | 1.0459 | 1.0463 | tran |
| vref, VREF at -40, 27, 125 C | 1.0185 to 1.0815 V | 1.0448 to 1.0492 | 1.0459 to 1.0502 | 1.0440 to 1.0484 | tran |
| vref_mismatch, 3 sigma of 16 seeds | 1.0185 to 1.0815 V | within 1.0323 to 1.0623 at the three corners | | | tran |
| tc, box method | 80 ppm/C | 26.8 | 26.5 | 27.4 | tc |
| line, 3.0 to 3.6 V | 3 mV | 0.043 | 0.027 | 0.069 | line |
| iq | 40 uA | 36.4 | (34.1) | (38.3) | tran |
| ipd | 1 uA | (0.011) | (0.001) | 0.23 | pd |
| wake | 20 us | 11.4 | 11.2 | 10.4 | tran |
| ripple | 2 mV | 0.38 | 0.29 | 1.37 | tran |
| az_offset, 16 seeds | 0.3 mV | at most 0.073 at the three corners | | | tran |
| ota_gain | 66 dB | 107.3 | 106.3 | 85.2 | ota |
| loop_pm | 45 deg | 66.2 | 66.2 | 66.1 | stab |
| zero_pm | 45 deg | 94.7 | 98.0 | 85.1 | stab |
| buffer_pm | 45 deg | 67.2 | 72.2 | 55.7 | stab |
| startup, VREF after a VDDA ramp | 1.0185 to 1.0815 V | 1.0492 | 1.0459 | 1.0463 | startup |
| psrr at 1 MHz (stretch) | 30 dB | 29.3 | 28.9 | 29.5 | psrr |
| noise at 10 kHz, estimate (stretch) | 1 uV/rtHz | 2.06 | 1.77 | 2.47 | noise |
| seq_reset, unknown outputs | 0 | 0 | | | seq (Icarus) |
| model, seq_bench, flow_route, flow_setup, flow_hold | | not built | | | |

Figures in parentheses are printed at a corner where the row does not
apply. The project adds two rows of its own, both met: vref_pd, VREF 50 us
after PD rises on the running macro, at most 5 mV (below 0.001 mV at every
corner, pd bench), and phase_interface, the failures of the sequencer
testbench, which holds one plate of C_os in every gap (0, seq bench).

The noise figure adds the sampled kT/C of C_os to the .noise result of the
amplify phase (0.88 and 1.86 uV/rtHz at tt), because ngspice has no
periodic noise analysis. It is an estimate.

One tran run at tt takes 25 s of CPU on one thread.

## 3 Ports

The macro has these ports.

| Port  | Direction | Domain | Description |
|-------|-----------|--------|-------------|
| VDDA  | supply    | 3.0 to 3.6 V | analog supply |
| VDDL  | supply    | 1.62 to 1.98 V | logic supply, up with PD high before PD is released |
| VSS   | ground    |        | common ground |
| CLK   | input     | VDDL   | 1 MHz clock |
| PD    | input     | VDDL   | power-down, active high, asynchronous reset of the sequencer |
| VREF  | output    | VDDA   | 1.05 V into 2 pF, pulled to VSS in power-down |
| READY | output    | VDDL   | high once the wake-up sequence has ended with the core alive |

## 4 Sequence

PD resets the sequencer at once, opens every switch, pulls pg to VDDA and
ng and VREF to VSS. After PD falls, the sequencer releases the core on the
second clock edge and zeroes until two cycles after alive. The first
amplify phase lasts 8 cycles and is followed by a zero taken on the settled
loop, because the wake zero stores A where the start-up left it. From then
on each period is 3 cycles of zero, one gap with S2 held, 27 cycles of
amplify and one gap with S3 held, so C_os always has one plate driven.
READY rises 20 cycles after release once alive is high. If alive falls,
READY drops and the wake sequence starts again.

## 5 Building and testing

Two commands do all the set-up on a fresh machine and run the work:

    make main     # the whole macro at tt: VREF, ripple, wake-up and supply current
    make test     # unit tests of the measurements and the sequencer testbenches

The project needs these tools, which the machine provides: `signoff`, the
project's sign-off command, ngspice 45, xschem, Icarus Verilog 13 and the
SKY130 kit in $PDK_ROOT. Python packages come from tools/requirements.txt.
`signoff run signoff/bandgap.toml` judges every row; only a run whose last
line is SIGNOFF PASS is signed off. CI (.ci/run) builds everything from
source, runs the tests and signoff, and prints signoff/pending, the list of
what is not met or not built yet.

| Folder | Contents |
|--------|----------|
| xschem | leaf cells as schematics and symbols, generated by the scripts in xschem/gen |
| spice | hand-written levels above: bandgap_core, control, bandgap |
| rtl | sequencer and its testbenches |
| benches | ngspice decks, their post scripts and the point runner |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | tests of the measurements, test cases and planted faults |
| doc | design review and notes on design failures |

Longer design-review runs are make targets: `make deadband` (the dead band
of the core at -40, 27 and 125 C) and `make ngstep` (gain from ng to VREF).
