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

Every figure below comes from one run of `.ci/run` in a fresh clone of the
revision just before this table was written in (`make check`, which runs
`signoff run signoff/damtap.toml`), at the corners of the specification: tt (0.70 V, 27 °C), ss (0.665 V, 125 °C, passives +15 %) and ff
(0.735 V, -40 °C, passives -15 %). All of it is schematic, with 0.15 fF of wire
on every net. The line bench runs the transistor line. The settling run (bench
`loop`) runs refbuf, bbpd, pulse_gen, pump and monitor as transistors around
stand-ins of the line and dividers fitted at the corner, with dll_ctrl
co-simulated at its shortest windows. The cycles run is ten reference cycles
of the whole transistor deck. Every run is noiseless, so the ripple is that of
the loop's own steps and no jitter.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest reference covered (GHz) | ≤ 1.8 | 1.466 | 1.196 | 1.684 | line bench |
| Highest reference covered (GHz) | ≥ 2.1 | 3.449 | 2.550 | 4.551 | line bench |
| Least band overlap (%) | ≥ 10 | 87.8 | 88.1 | 87.8 | line bench |
| Reaches and holds lock | 1 | 1 | 1 | 1 | settling run |
| Ripple in lock, peak to peak (ps) | ≤ 1.0 (stretch 0.5) | 0.030 | 0.174 | 0.350 | settling run |
| Correct count and sign of pump events | 1 | 1 | 1 | 1 | cycles run |
| Static error of n16 against ref (ps) | ±4 | -0.06 | 1.10 | -0.13 | cycles run |
| Bandwidth, model agreement | | not measured | | | pending |

| Figure of the settling run | tt | ss | ff |
|---|---|---|---|
| phase error at the start (ps) | 21.9 | 22.1 | -23.9 |
| band (preset, from the walk over the line table) | 4 | 2 | 5 |
| frz after reset release (ns) | 25.9 | 33.9 | 69.9 |
| lock after reset release (ns) | 29.9 | 37.9 | 73.9 |
| settling within 1 ps, logic-cycle average (ns) | 18.1 | 26.1 | 54.1 |
| mean error in lock (ps) | 0.13 | 1.18 | -0.52 |
| stand-in d16 error after calibration (ps) | 0.67 | 0.76 | 0.54 |
| seconds a reference cycle | 6.7 | 6.4 | 7.8 |

The cycles run takes 37.7 s (tt), 36.5 s (ss) and 44.9 s (ff) of one core a
reference cycle on the whole transistor deck, and the settling run 6.4 to 7.8
s with the stand-ins. The cycles run's 32 spacings at tt lie between 14.6
and 16.9 ps inside each half, and the two wraps read 4.6 ps short, as the design
note on the first element explains. The lock transient of the settling run at
tt is `doc/lock_transient_tt.png`, drawn by `damtap.plots.lock_transient` from
that run.

The whole CI run (`.ci/run` in a fresh clone with an empty HOME, on 8 cores)
took 1944 s, about 32 minutes, against the 120-minute limit of CI. The
benches run in parallel, and the settling runs (26 to 31 minutes each) set
the wall time. The verdict is SIGNOFF OPEN: nine rows are met and the rest
stand in `signoff/pending` with their reasons.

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
