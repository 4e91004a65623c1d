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

That run had not finished its settling runs when this table was written, so
the settling-run rows name the separate runs that made them. A dash marks a
figure that no finished run has given yet.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest reference covered (GHz) | ≤ 1.8 | 1.466 | 1.196 | 1.684 | line bench |
| Highest reference covered (GHz) | ≥ 2.1 | 3.449 | 2.550 | 4.551 | line bench |
| Least band overlap (%) | ≥ 10 | 87.8 | 88.1 | 87.8 | line bench |
| Correct count and sign of pump events | 1 | 1 | 1 | - | cycles run |
| Static error of n16 against ref (ps) | ±4 | -0.24 | 0.02 | - | cycles run |
| Worst spacing against T/32, no mismatch (ps) | ≤ 1 (own row) | 0.55 | 0.35 | - | cycles run |
| Lock time from an 80 ps error (ns) | ≤ 2000 at ss | 1668 | 1284 | - | model |
| Phase error through 80 °C ramps (ps) | ±5 | 12.6 | 43.3 | - | model, unmet |
| Band changes in the ramps | 0 | 0 | 0 | - | model |
| Losses of lock in the ramps | 0 | 0 | 1 | - | model, unmet |
| Failed checks of the logic bench | 0 | 1 | | | logic bench (model), see below |
| Reference outside every band fails cleanly | 1 | 1 | | | logic bench (model) |
| Unknown outputs after reset | 0 | 0 | | | Icarus reset test |

The one failed check of that logic bench run was the reset value of
DUTY_WINDOW, which the bench still expected at the old centre window; the
revision after it expects the narrowed window. The settling runs, as run
separately on the design of this revision or the one before it:

| Figure of the settling run | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 0 |
| band, chosen by | 6, centre window | 2, line table | 5, line table |
| ripple in lock, peak to peak (ps) | 0.036 | 0.045 | - |
| lock after reset release (ns) | 47.9 | 56.0 | - |
| 10 ps step, bandwidth (MHz) | 14.5 | - | - |
| seconds a reference cycle | 6.0 | 8.8 | 11.7 |
| run | loop bench, pump of 0.9 pF | loop bench | loop bench |

The ss and ff runs above chose their band by the earlier rule, the band whose
lock point the line table puts nearest mid-vtune. At ff that put the lock at
0.19 of vdd in band 5, where the down steps are smallest, and the run settled
to within 1 ps at 82.6 ns but had not locked by the end of its 100 ns. The
band rule of this revision starts every run in the band whose lock point lies
inside dll_ctrl's centre window, as the logic settles (0.30 to 0.55 of vdd).
The tt run used the pump before cint went to 1.35 pF.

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
model benches 24 to 27 minutes, and the settling runs were still running
after 55 minutes, because each runs three ngspice processes (acquisition
and both 10 ps steps) on a machine with more jobs than cores. The verdict is
SIGNOFF OPEN at best: the rows above that are not met stand in
`signoff/pending` with their reasons, together with every part not built.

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
