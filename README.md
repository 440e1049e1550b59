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
ground. A supply guard in the VDDA domain holds the macro in power-down,
with every switch open, while VDDA comes up to its good level or while
VDDL is missing or low. model/bandgap_model.sv is a real-number SystemVerilog model
of the whole macro whose parameters come from block simulations at each
corner; the sequencer's self-checking bench runs around it.

The whole macro is built at transistor level. The four cells of the core
that set its accuracy are drawn in Magic (cowbird_ota, cowbird_az_switch,
cowbird_pnp_array and cowbird_res_array), pass DRC in the KLayout and Magic
decks and LVS, and every row below simulates their extraction (C only).
The other cells are simulated from their schematics, with an estimated
wire load of 0.1 fF per um of expected route on every net that joins
device groups or cells (2 to 20 fF a net), until they are drawn. Every
cell and subcircuit name carries the prefix cowbird_, and the layout cells
take the same names.

## 1 Block diagram

```
 VDDA ─┬───────────────┬──────────┬──────────┬──────────────┐
       │ core_mirror   │          │          │              │
   master (3 units)  leg A      leg B      leg out        bias legs ─► nbias ─► buffer
       │ pg            │          │          │            └─► nbias_ota ─► ota (precharged)
   hold: MN ◄─ ng    pnp_array  pnp_array   res_array ─► tap vbg ─► buffer ─► VREF (2 pF)
       ▲   C_hold     (Q1)       (R1 + 8 Q8)
       │ S4                │          │
      ota ◄─(+)─────────── A          │
        ◄─(-)─ inn ─ C_os ─ plate ─ S2 to A (zero), S3 to B (amplify)
        └── S1: out to inn (zero)
   startup: injects into ng until vbg > A, then raises alive

 CLK, PD ─► sequencer (VDDL) ─► level shifters ─► pd_a, S1 to S4 (VDDA)
 alive ─► down-shifter ─► sequencer ─► READY
 supply_guard (VDDA): VDDA low or VDDL missing ─► pd_a high, S1 to S4 open, alive and READY low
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
3.6 V, 125 C, low R and C). Rows marked with points hold at -40, 27 and
125 C, and the transient ones at 3.0 and 3.6 V too, at every corner; the
table gives the range over those points. Every figure comes from CI's run
of `signoff run signoff/bandgap.toml` at commit 9b14996, with the core's
four drawn cells extracted (C only) and the other cells from their
schematics, and names its bench. The model row compares the real-number
model with the transistors over the same auto-zero period; the sequencer
rows come from Icarus and from the routed sequencer, timed at the slow and
fast logic corners with a 5 % derate. Figures in parentheses are printed
at a corner where the row does not apply.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|-----|-------|----|---------|--------|-------|
| function_typ, VREF at tt | 1.0185 to 1.0815 V | 1.0493 | | | tran |
| function, VREF | 1.0185 to 1.0815 V | 1.0493 | 1.0458 | 1.0466 | tran |
| vref, at the points | 1.0185 to 1.0815 V | 1.0448 to 1.0493 | 1.0458 to 1.0502 | 1.0440 to 1.0485 | tran |
| vref_mismatch, 3 sigma of 16 seeds | 1.0185 to 1.0815 V | 1.0365 to 1.0651 | 1.0311 to 1.0640 | 1.0350 to 1.0610 | tran |
| tc, box method | 80 ppm/C | 27.1 | 26.7 | 27.7 | tc |
| line, 3.0 to 3.6 V | 3 mV | 0.015 | 0.009 | 0.019 | line |
| iq | 40 uA | 35.58 | (32.74) | (38.57) | tran |
| ipd | 1 uA | (0.102) | (0.057) | 0.380 | pd |
| wake, at the points | 20 us | 13.4 to 14.9 | 14.3 to 16.5 | 13.0 to 15.1 | tran |
| ripple, at the points | 2 mV | 0.38 to 1.18 | 0.38 to 1.00 | 0.30 to 1.51 | tran |
| az_offset, 16 seeds | 0.3 mV | 0.060 to 0.068 | 0.051 to 0.059 | 0.022 to 0.035 | tran |
| ota_gain, at the points | 66 dB | 103.7 to 110.7 | 106.0 to 110.6 | 100.4 to 110.4 | ota |
| loop_pm, at the points | 45 deg | 53.6 to 65.2 | 57.9 to 68.7 | 48.8 to 60.9 | stab |
| zero_pm, at the points | 45 deg | 91.4 to 93.2 | 93.5 to 95.6 | 89.0 to 91.3 | stab |
| buffer_pm, at the points | 45 deg | 65.8 to 67.0 | 72.0 to 75.0 | 55.5 to 59.1 | stab |
| startup, VREF after a VDDA ramp, at the points | 1.0185 to 1.0815 V | 1.0448 to 1.0493 | 1.0458 to 1.0502 | 1.0440 to 1.0485 | startup |
| psrr at 1 MHz (stretch) | 30 dB | 28.5 | 29.1 | 26.7 | psrr |
| noise at 10 kHz, estimate (stretch) | 1 uV/rtHz | 2.05 | 1.75 | 2.47 | noise |
| model, VREF of the model against the transistors | 2 mV | 0.070 | 0.067 | 0.029 | model |
| seq_bench, failed checks of the bench around the model | 0 | 0 | | | seq (Icarus) |
| seq_reset, unknown outputs | 0 | 0 | | | seq (Icarus) |
| flow_route, routing violations | 0 | 0 | | | flow |
| flow_setup, worst setup slack | at least 0 ns | 4.28 | | | flow |
| flow_hold, worst hold slack | at least 0 ns | 0.110 | | | flow |

The project adds rows of its own. All are met but two, vbg_peak and
startup_alive_rises, which stand in signoff/pending. The table gives them
in the same way; the ramp rows run at ss_cold and ff_hot, as the design
review ran them.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|-----|-------|----|---------|--------|-------|
| iq_mismatch, supply current, mean plus 3 sigma of 16 seeds | 40 uA | 38.32 | | | tran |
| vref_pd, VREF 50 us after PD rises | 5 mV | 0.000003 | 0.000003 | 0.00001 | pd |
| phase_interface, sequencer testbench failures | 0 | 0 | | | seq |
| wake_peak, highest VREF after PD release, at the points | 1.0815 V | 1.0507 to 1.0586 | 1.0486 to 1.0542 | 1.0568 to 1.0663 | tran |
| vbg_peak, highest tap voltage after PD release, at the points (not met) | 1.0815 V | 1.081 to 1.326 | 1.050 to 1.286 | 1.128 to 1.439 | tran |
| ready_lead, READY before VREF is in its band, at the points | 0 us | 0 | 0 | 0 | tran |
| startup_ready_lead, the same after a VDDA ramp | 0 us | 0 | 0 | 0 | startup |
| startup_alive_rises, rises of alive after a VDDA ramp, at the points (not met) | exactly 1 | 1 to 2 | 1 | 1 | startup |
| startup_wake, guard release to VREF within 0.5 %, at the points | 20 us | 13.4 to 14.9 | 15.1 to 15.8 | 12.7 to 13.5 | startup |
| first_wake, first PD release 40 us after a 1 us VDDA ramp with PD high, to VREF within 0.5 %, -40 C, 3.0 and 3.6 V | 20 us | 13.4 to 14.4 | 14.5 to 15.4 | 13.0 to 14.0 | first_wake |
| first_wake_ready_lead, READY before VREF is in its band, the same points | 0 us | 0 | 0 | 0 | first_wake |
| first_wake_peak, highest VREF after that release, the same points | 1.0815 V | 1.0558 to 1.0567 | 1.0511 to 1.0517 | 1.0633 to 1.0643 | first_wake |
| gap_s2_s3, S2 open to S3 closed, at the points | at least 1 ns | 2.98 to 5.47 | 3.13 to 6.05 | 2.82 to 4.95 | tran |
| gap_s3_s2, S3 open to S2 closed, at the points | at least 1 ns | 2.98 to 5.47 | 3.13 to 6.04 | 2.82 to 4.95 | tran |
| gap mismatch rows, 16 seeds | at least 1 ns | 3.90 to 4.01 | 4.05 to 4.23 | 3.93 to 4.02 | tran |
| guard_idd, supply guard with its shifters, at the points | 0.2 uA | 0.055 to 0.128 | 0.045 to 0.108 | 0.067 to 0.155 | guard |
| guard_vdda_release, on a 1 ms ramp, at the points | 2.95 V | 2.13 to 2.79 | 2.19 to 2.85 | 2.06 to 2.72 | guard |
| guard_vddl_release, on a 0.8 ms ramp, at the points | 1.5 V | 1.03 to 1.24 | 1.02 to 1.24 | 1.03 to 1.25 | guard |
| ipd_vddl_missing, VDDA current with VDDL at 0 | 1 uA | 0.086 | 0.040 | 0.360 | pd |
| VDDL missing for 100 us: VDDA current, VREF, READY, switch gates | 1 uA, 5 mV, 0.2 V, 0.5 V | 0.087 uA, 0.000003 mV, 0 V, 0 V | 0.040 uA, 0.000002 mV, 0 V, 0 V | 0.365 uA, 0.00001 mV, 0 V, 0 V | supply_late |
| VDDL missing for 100 us: overlap, READY lead, VREF peak after | 0 ns, 0 us, 1.0815 V | 0, 0, 1.0584 V | 0, 0, 1.0511 V | 0, 0, 1.0572 V | supply_late |
| VDDL dips to 0 for 10 us: VDDA current, VREF, READY, switch gates | 1 uA, 5 mV, 0.2 V, 0.5 V | 0.237 uA, 0.006 mV, 0 V, 0 V | 0.201 uA, 0.050 mV, 0 V, 0 V | 0.404 uA, 0.0009 mV, 0 V, 0 V | supply_dip |
| VDDL dips to 0 for 10 us: overlap, READY lead, VREF peak after | 0 ns, 0 us, 1.0815 V | 0, 0, 1.0585 V | 0, 0, 1.0512 V | 0, 0, 1.0572 V | supply_dip |
| VDDA ramps of 1 us and 100 us: READY lead, alive early, overlap | 0 us, 0 us, 0 ns | | 0, 0, 0 | 0, 0, 0 | ramp_1us, ramp_100us |
| VDDA ramps of 1 us and 100 us: VREF peak | 1.0815 V | | 1.0511 | 1.0570 to 1.0572 | ramp_1us, ramp_100us |

The wake is taken with PD released 10 ns after a rising clock edge, the
slowest phase, and the core leaving power-down on the second edge after
it. It is 16.5 us at the slowest point (ss, 3.0 V, 125 C), within the
17 us target of the plan at every point. The first release of PD after a
power-up (first_wake: VDDA ramped in 1 us with PD held high, PD released
40 us later) wakes in 13.0 to 15.4 us at -40 C, inside the same range. The
supply current over the 16 seeds at tt is 38.32 uA at mean plus 3 sigma,
0.32 uA over the 38 uA target of the plan and within the 40 uA row; the
error amplifier's own bias leg adds 0.53 uA, and the record "Supply
current" gives each block's share. The tap overshoots while the start-up
lifts the core, so vbg_peak is missed at 16 of its 18 points. After a
VDDA ramp with PD low, alive pulses once for about 50 ns before it rises
at tt, -40 C, while the core passes 60 % of its current; the wake still
runs once. VREF stays below 1.0663 V in the wakes of the tran bench and
below 1.0643 V in the first wakes after a power-up. Over 16 mismatch
seeds of that first wake at tt, 3.3 V, -40 C (the seeds of CI's mismatch
rows, signoff sim at commit 9b14996, core extracted) it woke in 13.5 to
14.5 us and peaked at 1.0710 V, inside its band, and READY followed VREF
in every run.

While a supply is missing the supply guard holds READY at VSS, since its
own output buffer then has no supply; READY stays below 21 nV in the
second half of the dip. The 16-seed rows take their draws in device
order, so the 3 sigma figures move from one run to the next when a cell
gains or loses a device (vref_mismatch 1.0413 to 1.0585 V at tt at commit
759e8cf, 1.0365 to 1.0651 V now, after the master lost a unit and the
start-up and the mirror gained devices); the 200-seed run of
doc/mismatch.rst gives the spread with its sampling error.

The noise figure adds the sampled kT/C of C_os to the .noise result of the
amplify phase (0.87 and 1.86 uV/rtHz at tt), because ngspice has no
periodic noise analysis. It is an estimate, and a lower bound: the
sampled term counts the switches' kT/C alone, and the amplifier's own
noise, sampled on C_os at the same zeroing, adds more. The corners at the crossings
of the ranges, the 200-seed mismatch run with the share of each block, and
the simulator tolerances are recorded in doc/crossings.rst,
doc/mismatch.rst and the design review. One tran run at tt, 27 C, 3.3 V
takes 47 s of CPU alone on one thread with the core extracted at commit
9b14996 (median of three whole-process runs, 1.7 % more than at commit
99c3b83, before the amplifier's bias leg and its precharge), against
59 s before the whole-macro decks set xtrtol to 2 and the make delay lost
its input buffer (commits 7d0d084 and 64e2af1; the run-cost record gives
the profile).

Four planted faults are caught in that run: a wrong width of the output
mirror leg (function_typ), an amplifier cascode tied to the wrong bias
(ota_gain), a zero-phase gap left open and two phases that overlap for one
cycle (the sequencer's Icarus benches). The fifth, the VREF pull-down in
power-down cut, is not caught, because the buffer's output stage pulls
VREF down as well (signoff/pending). CI took 19 min 48 s on 8 cores at
commit 9b14996, against 15 min 38 s to 18 min 17 s before the first_wake
bench (six runs of 162 us) joined it.

Figure 1 shows the whole macro waking up at the three corners, and
Figure 2 shows VREF against temperature. Both come from the CI run above
(core extracted), from the run folder of `signoff run`, and are generated
by doc/plots/make_plots.py. The datasheet, doc/datasheet.rst, gives the
electrical characteristics, the wake-up sequence, the supply order and the
application notes, with the rest of the plots.

![Figure 1: wake-up into 2 pF at the three corners](doc/plots/wake.png)

![Figure 2: VREF against temperature at the three corners](doc/plots/vref_temperature.png)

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
| READY | output    | VDDL   | high once the wake-up sequence has ended with the core alive; held at VSS by the supply guard while a supply is low |

## 4 Sequence

PD resets the sequencer at once, opens every switch, pulls pg to VDDA and
ng, vbg and VREF to VSS. After PD falls, the sequencer releases the output
buffer on the first clock edge and the core on the second, and the wake
zero starts on the third. The error amplifier has a bias leg of its own,
which a resistor-set current of about 1.3 uA precharges from the buffer's
release until the wake zero starts. The amplifier therefore biases up
while the core is still off, and wakes from the same state after a VDDA
ramp as after a short power-down. The buffer takes its bias from the
core's nbias alone, so it settles only once the core runs, and the
start-up holds alive low until the wake zero, so that the amplifier's
start cannot flag a core that is still off. VREF dips 0.09 to 0.13 V
below ground on the way (tran, every point, CI run at commit 9b14996;
listed in signoff/pending).
The start-up holds vbg at VSS until the wake zero, so the buffer's release
cannot pull the tap below ground, and through the wake zero it clamps the
mirror's gate line about a threshold below VDDA, so the master sink works
on a conducting mirror at once. The core then zeroes while the start-up
injects into ng, until alive has been high for four synchronised cycles. Through this wake zero a settling
transconductor in the start-up drives ng from A - B, so the offset is
stored with the core within about 8 % of its current. Once alive has risen
in a wake, only a quarter-strength injector is left, so a dip of alive
while the settling loop works cannot inject a second overshoot. After one
gap with S2 held, each period is 27 cycles of amplify, one gap with S3 held, 3 cycles
of zero and one gap with S2 held, so C_os always has one plate driven.
READY rises eight cycles into the first amplify phase. If alive falls,
READY drops and the wake sequence starts again.

While VDDA comes up to its good level (2.32 to 2.85 V at ss_cold, 1.78 to
2.06 V at ff_hot), or while VDDL is missing or low, the supply guard forces the
macro into power-down through the level shifters' set and clear inputs, so
no two switches can close together; when both supplies are good the macro
wakes as from PD. The datasheet's supply-order section gives the
thresholds and the order to bring the supplies up. The tap overshoots while the
start-up lifts the core (up to 1.439 V at ff, 3.6 V, -40 C, tran, CI run at
commit 9b14996). VREF does not follow it, and the overshoot stays open in
signoff/pending.

The switches that change over on one clock edge (S2 and S3) break before
they make: the control block delays each closing edge by two delay gates,
which leaves a gap of 2.7 ns or more at 1.0 V of gate at every corner.

## 5 Layout of the core

Each drawn cell is one Magic Tcl script in layout/, which places the kit's
own device generators and writes the routing out rectangle by rectangle.
`make layout` writes build/layout/CELL.mag and CELL.gds, and `make
layout-png` draws the pictures below from the GDS. Each cell has a sign-off
configuration of its own (signoff/CELL.toml) with DRC, LVS and one row on
the cell alone, simulated from its extraction. In CI's run at commit
92664c3 every cell passed DRC in the KLayout and Magic decks and LVS, and
the table gives its row over tt, ss_cold and ff_hot (and -40, 27 and
125 C for the amplifier). The planted layout fault, one emitter via of the
pnp array left out, is caught by LVS.

| Cell | Matching | Own row | Limit | Extracted |
|------|----------|---------|-------|-----------|
| cowbird_ota | input pair, mirror and cascode pairs in common centroid with dummies, guard ring | ota_cell_gain, DC gain | at least 66 dB | 106.1 to 110.5 |
| cowbird_az_switch | C_os as a unit array with a dummy ring, each switch dummy beside its switch | s1_step, charge S1 leaves on C_os as a step on inn | within 0.25 mV | 0.078 to 0.126 |
| cowbird_pnp_array | Q1 in the centre of the 5 x 5 array, dummy ring, guard ring | dvbe, V(e1) - V(e8) at 1 uA each | 53.9 to 55.0 mV | 54.42 to 54.48 |
| cowbird_res_array | R1, R2a, R2b and R3 interleaved on one centroid, dummies at both ends | r2_r1, R2 over R1 | 10.30 to 10.50 | 10.40 |

![Layout of cowbird_ota](doc/plots/layout_cowbird_ota.png)

![Layout of cowbird_az_switch](doc/plots/layout_cowbird_az_switch.png)

![Layout of cowbird_pnp_array](doc/plots/layout_cowbird_pnp_array.png)

![Layout of cowbird_res_array](doc/plots/layout_cowbird_res_array.png)

## 6 Building and testing

Two commands do all the set-up on a fresh machine and run the work:

    make main     # the whole macro at tt: VREF, ripple, wake-up and supply current
    make test     # unit tests of the measurements and the sequencer testbenches

The project needs these tools, which the machine provides: `signoff`, the
project's sign-off command, ngspice 45, xschem, Icarus Verilog 13, the
SKY130 kit in $PDK_ROOT, and for the sequencer's flow OpenROAD, Yosys and
the OpenROAD flow scripts in $FLOW_HOME. Python packages come from
tools/requirements.txt.
`signoff run signoff/bandgap.toml` judges every row; only a run whose last
line is SIGNOFF PASS is signed off. CI (.ci/run) builds everything from
source, runs the tests and signoff, and prints signoff/pending, the list of
what is not met or not built yet.

| Folder | Contents |
|--------|----------|
| xschem | leaf cells as schematics and symbols, drawn by hand; the two arrays (cowbird_pnp_array, cowbird_res_array) are written by the scripts in xschem/gen |
| layout | Magic Tcl scripts of the four drawn cells of the core |
| spice | hand-written levels above: cowbird_bandgap_core, cowbird_control, cowbird_bandgap |
| rtl | sequencer and its testbenches |
| benches | ngspice decks, their post scripts and the point runner |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | tests of the measurements, test cases and planted faults |
| doc | design review, notes on design failures and the records of the longer runs |

Longer runs are make targets, and their records are in doc/.

| Target | Run | Record |
|--------|-----|--------|
| `make crossings` | each block's shortest bench at nine corners at the crossings of the ranges | doc/crossings.rst |
| `make mismatch` | tran with 200 fixed seeds at tt, VREF with one block's mismatch at a time, and the wake-up peak over 16 seeds at ff, 3.6 V, -40 C | doc/mismatch.rst |
| `make tolerances` | tran at ten to a hundred times tighter simulator tolerances, ss_cold and ff_hot | design review, section 6 |
| `make ota-margin` | the error amplifier's device margins, from the schematic | |
| `make deadband` | the dead band of the core at -40, 27 and 125 C | design review, finding 1 |
| `make ngstep` | gain from ng to VREF | design review, finding 2 |
| `make deadwake` | the amplify-phase loop started in its dead band with +0.3 and -0.3 mV of residual, at three corners | design review, finding 1 |
| `make loopstep` | the reference loop's step overshoot at tt against its phase margin | design review, finding 6 |
| `make ramps` | the whole macro on a 1 ms VDDA ramp with PD low | doc/supply_guard.rst |
| `make supply-current` | the analog supply current of each block over the 16 seeds of CI at tt | doc/supply_current.rst |
| `make model-parameters`, `make model-records` | the model bench at each corner, then 10 ms of PD cycling and the ripple spectrum on the real-number model | doc/model.rst |
| `make datasheet`, `make schematic-png` | the datasheet's plots and characteristics table from a sign-off run folder, and its schematic pictures | doc/datasheet.rst |
| `make layout-png` | the layout pictures, from the built GDS | section 5 |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners (`make flow-png` also draws it) | Sequencer through the OpenROAD flow |
