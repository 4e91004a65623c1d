# Damtap

Damtap is a 32-phase delay-locked loop for the clocking of a serial-link
receiver. It takes a 2.0 GHz reference (1.8 to 2.1 GHz) and delivers 32 phases
spaced T/32, 15.625 ps at 2.0 GHz, which the samplers of several lanes share.
It is built on ASAP7 LVT FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ±5 % over
-40 to 125 °C, as a pre-layout design on predictive models.

The line locks its total delay to half a reference period. Its pump never
drives a timed current into the loop filter. Each correction is one packet of
charge: a small reservoir is precharged to a rail and then shared with the
integration capacitor, so the loop locks by counting charge-sharing events.
In fine mode the reservoirs are no longer refilled, so the steps shrink with
each share, and the logic can pick out the lock point from the decisions.
In lock the logic grants one refill, one step, for each run of one-sided
decision words, which is all the drift tracking there is.

## Block diagram

```
 refin ─► refbuf ─► ref / refx ─► delay_line: 16 elements + dummy ─► p1..p16, n1..n16, d17n
              │                      ▲ vtune   ▲ band[2:0]            │ two equal tap buffers a tap
              │ 4 element stages     │         │                      ├─► phase path ─► phase[31:0] ─► lane samplers
              │                      │         │                      └─► control path (one standard gate each)
              ├─► bbpd (early_a at ref, early_b at refx) ◄────────────┤ n16, p16
              ├─► monitor (n15 must read 1, d17n must read 0) ◄───────┤ n15, d17n ─► lol_hit
              │                      │
              │          pump ◄── pulse_gen ◄── taps, early_a, early_b, frz, refresh, slot
              │   (cint, cup, cdn; up, upx, dn, dnx)
              ├─► div4 ─► clk_logic (500 MHz), slot
              └─► deser4 x2 ─► pd_a[3:0], pd_b[3:0] ─► dll_ctrl (SystemVerilog) ─► band, frz, pump_en, refresh, lock, error
                                                         ▲ register bus (CTRL, STATUS, BAND, DUTY_WINDOW, WINDOWS, LOL_COUNT, DUTY, ID)
```

| Block | Kind | Source |
|---|---|---|
| delay_element, tap_buffer, phase_buffer, sampler_load, inv, nand2, nor2, and2, or2, nand3, and3, dff, dff_pd | leaf cells | `xschem/` |
| refbuf, delay_line, line, bbpd, pulse_gen, pump, div4, deser4, monitor, damtap (top) | hand SPICE | `spice/` |
| line, div4 and deser4 stand-ins for the settling run | behavioural | `model/damtap/standin.py`, `spice/*_standin.sp` |
| dll_ctrl | SystemVerilog | `rtl/`, described in `doc/dll_ctrl.rst` |
| loop model, its block tables, the logic under cocotb | Python (numpy, numba, cocotb) | `model/damtap/model.py`, `tables.py`, `cosim.py`, described in `doc/model.rst` and `doc/logic_bench.rst` |

## Results

The figures below come from one run of `.ci/run` (`make check`, which runs
`signoff run signoff/damtap.toml`) in a fresh clone of revision fd88252 with an
empty HOME, on 8 cores, at the corners of the specification: tt (0.70 V,
27 °C), ss (0.665 V, 125 °C, passives +15 %) and ff (0.735 V, -40 °C, passives
-15 %). Every circuit figure is schematic, with 0.15 fF of wire on every net.
The line bench runs the transistor line. The settling run (bench `loop`) runs
refbuf, bbpd, pulse_gen, pump and monitor as transistors around stand-ins of
the line and dividers fitted at the corner, with dll_ctrl co-simulated. The
cycles run is ten reference cycles of the whole transistor deck. The model
and logic benches run the loop model on tables that they measure from the
block benches at the corner, with dll_ctrl under cocotb. Every run is
noiseless, so the ripple is that of the loop's own steps and no jitter.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest reference covered (GHz) | ≤ 1.8 | 1.466 | 1.196 | 1.684 | line bench |
| Highest reference covered (GHz) | ≥ 2.1 | 3.449 | 2.550 | 4.551 | line bench |
| Least band overlap (%) | ≥ 10 | 87.8 | 88.1 | 87.8 | line bench |
| Reaches and holds lock | 1 | 1 | 1 | 1 | settling run |
| Ripple in lock, peak to peak (ps) | ≤ 1.0 (stretch 0.5) | 0.013 | 0.053 | 0.026 | settling run |
| Bandwidth from the 10 ps step (MHz) | ≤ 50 | 17.0 | 20.1 | 20.9 | settling run |
| Model against the settling run on the step (%) | ≤ 20 | 7.2 | 11.7 | 15.6 | settling run and model |
| Correct count and sign of pump events | 1 | 1 | 1 | 1 | cycles run |
| Static error of n16 against ref (ps) | ±4 | -0.24 | 0.02 | -0.25 | cycles run |
| Worst spacing against T/32, no mismatch (ps) | ≤ 1 (own row) | 0.55 | 0.35 | 0.29 | cycles run |
| Lock time from an 80 ps error (ns) | ≤ 2000 at ss | 1668 | 1284 | 996 | model |
| Phase error through 80 °C ramps (ps) | ±5 | 12.6 | 43.3 | 4.7 | model, unmet |
| Band changes in the ramps | 0 | 0 | 0 | 0 | model |
| Losses of lock in the ramps | 0 | 0 | 1 | 0 | model, unmet |
| Failed checks of the logic bench | 0 | 1 | | | logic bench (model), see below |
| Reference outside every band fails cleanly | 1 | 1 | | | logic bench (model) |
| Unknown outputs after reset | 0 | 0 | | | Icarus reset test |

The one failed check of that logic bench run was the reset value of
DUTY_WINDOW, which the bench still expected at the old centre window. The
revision after it expects the narrowed window, and the other 35 checks
passed, references just inside and just outside bands 0 and 7 among them.

| Figure of the settling run (bench `loop`) | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| band (lock vtune as a share of vdd) | 5 (0.40) | 1 (0.40) | 7 (0.32) |
| phase error at the start (ps) | 22.1 | 22.2 | 21.1 |
| lock after reset release (ns) | 47.9 | 48.0 | 43.9 |
| ripple in lock, peak to peak (ps) | 0.013 | 0.053 | 0.026 |
| mean error in lock (ps) | -0.11 | -0.41 | -0.18 |
| 10 ps step, period +20 ps: settling, settling run / model (ns) | 23.5 / 21.9 | 21.7 / 19.2 | 27.5 / 24.0 |
| 10 ps step, period -20 ps: settling, settling run / model (ns) | 14.6 / 13.5 | 12.6 / 12.8 | 11.9 / 10.0 |
| bandwidth, the worse step (MHz, limit 50) | 17.0 | 20.1 | 20.9 |
| model against the settling run (%, limit 20) | 7.2 | 11.7 | 15.6 |
| step an event, up / down (mV) at vtune (mV) | 0.82 / 0.47 at 242 | 0.83 / 0.43 at 234 | 0.95 / 0.40 at 208 |
| seconds a reference cycle | 15.6 | 15.0 | 16.8 |

The lock transient of the settling run at tt is `doc/lock_transient_tt.png`,
drawn by `damtap.plots.lock_transient` from that run. The separate runs made
during the work, before the band rule of the centre window, locked at ss in
band 2 and failed to lock at ff in band 5, where the line table put the lock
at 0.19 of vdd and the down steps are smallest: that run settled within 1 ps
at 82.6 ns but had not locked by the end of its 100 ns. The band rule now
starts every run in the band whose lock point lies inside dll_ctrl's centre
window, as the logic settles.

The step table of the model bench (ps of line delay an up or a down event,
every band, the centre window, -40, 27 and 125 °C) reads 0.073 to 0.288 ps
at tt, 0.061 to 0.275 ps at ss and 0.081 to 0.316 ps at ff. The pump tables
at the corner's own temperature read 0.083 to 0.331 ps, with the refresh
capacity 56 to 143 times the worst leakage drift at every corner and at the
fast-hot crossing (doc/pump.rst).

`make full-lock` was run once, outside CI, on revision 385e627 (new reference
buffer and pump, band chosen by the earlier rule): the whole transistor deck
with dll_ctrl co-simulated locked at tt in band 4, 43.4 ns after the release
of reset from a start error of 22.5 ps, with a mean error in lock of
-0.28 ps and a ripple of 0.014 ps peak to peak, at 38.7 s of one core a
reference cycle (8004 s in all). Its steps were 0.893 mV up and 0.360 mV
down at 210 mV.

The whole CI run is well over the 40 minutes it is allowed. Its line
benches took 8 to 16 minutes, the cycles runs about 25 to 29 minutes, the
model benches 24 to 27 minutes, and the settling runs 59 to 67 minutes,
because each runs three ngspice processes (acquisition and both 10 ps steps)
on a machine with more jobs than cores. The whole run took about 75 minutes
against the 40 minutes allowed and the 120-minute limit of CI. Its verdict
was SIGNOFF FAIL, for two reasons fixed in the commits after it: the pending
row of the model agreement, which the run met at every corner, and the
logic bench's stale reset value. Every other failed row stands in
`signoff/pending` with its reason, together with every part not built.

## Tools and set-up

The project needs the machine's ngspice 45 (with OSDI and XSPICE), xschem,
Icarus Verilog, Verilator 5.036 or newer, Yosys (with read_slang built in), the
ASAP7 kit under `$PDK_ROOT`, Python 3.10 or newer, and the sign-off command
`signoff`. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed
off. Every package that the Python code imports (numpy, numba, matplotlib,
pytest, cocotb) is served by PyPI and installed into `build/venv` by the
Makefile.

Two commands do all the set-up on a fresh machine:

```
make settle    # settling run at tt, leaves the lock transient in build/settle/lock_transient_tt.png
make check     # netlists, logic, Python package, pytest, then signoff run on every configuration
```

`make settle` exits 0 when the run locks, whatever the bench's other rows say,
and stops with a plain message when it does not. `.ci/run` calls `make check`.
`make full-lock` runs the full transistor lock at tt with the co-simulated
logic, which takes hours and is not part of CI (its result is below).

## Layout

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `spice/` | hand SPICE blocks, the top `damtap.sp` and the stand-ins |
| `benches/` | ngspice decks and the measurement scripts that signoff runs |
| `rtl/`, `tb/` | dll_ctrl, its co-simulation wrappers and its Icarus benches |
| `model/damtap/` | the Python package: ngspice runner, measurements, stand-in fits, the loop model and its tables, the cocotb harness |
| `signoff/` | `damtap.toml`, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` holds the small RTL inputs of the synthesis and reset checks, and every other test makes its signals in code |
| `doc/` | the design review, block and bench documents, design notes |

No test uses a file from elsewhere, so there is no `tests/fixtures/` yet, and
the planted faults of `tests/faults/` are not built yet (`signoff/pending`).

## What is not checked

Everything that `signoff/pending` lists is still run and printed by `signoff
run`, and it gates nothing until it is met. The specification's layout fault
does not apply here, because no block of Damtap is drawn on ASAP7: the doubled
wire-load run takes the place of a layout, and it is not built yet either.
