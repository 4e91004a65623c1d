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

## Block diagram

```
 refin ─► refbuf ─► ref / refx ─► delay_line: 16 elements + dummy ─► p1..p16, n1..n16, d17n
              │                      ▲ vtune   ▲ band[2:0]            │ two equal tap buffers a tap
              │ replica tap buffers  │         │                      ├─► phase path ─► phase[31:0] ─► lane samplers
              │                      │         │                      └─► control path (one standard gate each)
              ├─► bbpd (early_a at ref, early_b at refx) ◄────────────┤ n16, p16
              ├─► monitor (n15 must read 1, d17n must read 0) ◄───────┤ n15, d17n ─► lol_hit
              │                      │
              │          pump ◄── pulse_gen ◄── taps, early_a, early_b, frz, refresh, slot
              │   (cint, cup, cdn; up, upx, dn, dnx)
              ├─► div4 ─► clk_logic (500 MHz), slot
              └─► deser4 x2 ─► pd_a[3:0], pd_b[3:0] ─► dll_ctrl (SystemVerilog) ─► band, frz, pump_en, refresh, lock
```

| Block | Kind | Source |
|---|---|---|
| delay_element, tap_buffer, phase_buffer, sampler_load, inv, nand2, nor2, and2, or2, nand3, and3, dff, dff_pd | leaf cells | `xschem/` |
| refbuf, delay_line, line, bbpd, pulse_gen, pump, div4, deser4, monitor, damtap (top) | hand SPICE | `spice/` |
| line, div4 and deser4 stand-ins for the settling run | behavioural | `model/damtap/standin.py`, `spice/*_standin.sp` |
| dll_ctrl | SystemVerilog | `rtl/` |

RESULTS_TABLE

## Tools and set-up

The project needs the machine's ngspice 45 (with OSDI and XSPICE), xschem,
Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3.10 or newer,
and the sign-off command `signoff`. Only a run of `signoff` whose last line
reads SIGNOFF PASS is signed off. Every package that the Python code imports
(numpy, numba, matplotlib, pytest, cocotb) is served by PyPI and installed into
`build/venv` by the Makefile.

Two commands do all the set-up on a fresh machine:

```
make settle    # settling run at tt, leaves the lock transient in build/signoff/damtap.sim.loop/
make check     # netlists, logic, Python package, pytest, then signoff run on every configuration
```

`.ci/run` calls `make check`. `make full-lock` runs the full transistor lock at
tt, which takes hours and is not part of CI.

## Layout

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `spice/` | hand SPICE blocks, the top `damtap.sp` and the stand-ins |
| `benches/` | ngspice decks and the measurement scripts that signoff runs |
| `rtl/`, `tb/` | dll_ctrl, its co-simulation wrapper and its benches |
| `model/damtap/` | the Python package: ngspice runner, measurements, stand-in fits |
| `signoff/` | `damtap.toml`, the locked limits and the pending list |
| `tests/` | pytest, `tests/cases/`, `tests/fixtures/`, `tests/faults/` |
| `doc/` | the design review, block notes and design notes |

## What is not checked

Everything that `signoff/pending` lists is still run and printed by `signoff
run`, and it gates nothing until it is met. The specification's layout fault
does not apply here, because no block of Damtap is drawn on ASAP7: the doubled
wire-load run takes the place of a layout, and it is not built yet either.
