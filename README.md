# Damtap

Damtap is a 32-phase delay-locked loop for the clocking of a serial-link
receiver. It takes a 2.0 GHz reference (1.8 to 2.1 GHz, 50 % duty cycle) and
delivers 32 phases spaced T/32, 15.625 ps at 2.0 GHz, which the samplers of
several lanes share.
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

The table gives the figures of one run of `.ci/run` (`make check`, pytest
beside `signoff run signoff/damtap.toml`) on revision bd45efa, in a fresh
clone with an empty HOME, on 8 cores, at the corners of the specification:
tt (0.70 V, 27 °C), ss (0.665 V, 125 °C, passives +15 %) and ff (0.735 V,
-40 °C, passives -15 %). It ended SIGNOFF OPEN, with 30 of 36 rows passed,
the three planted faults caught and 986 pytest cases passed. Every circuit
figure is schematic, with 0.15 fF of wire on every net. The settling run holds
refbuf, bbpd, pulse_gen, pump and the monitor as transistors around
stand-ins of the line and dividers fitted at the corner, with dll_ctrl
co-simulated, and the cycles run is ten reference cycles of the whole
transistor deck. The mismatch benches run the first ten of their thirty
fixed seeds, with 15 mV of threshold sigma on every transistor. Figures
marked model come from the loop model on tables that its bench measures at
the corner. A row marked pending misses its limit or has no figure yet, and
`signoff/pending` gives the reason.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest reference covered (GHz) | ≤ 1.8 | 1.466 | 1.196 | 1.684 | line bench |
| Highest reference covered (GHz) | ≥ 2.1 | 3.449 | 2.550 | 4.551 | line bench |
| Least band overlap (%) | ≥ 10 | 87.8 | 88.1 | 87.8 | line bench |
| The same three at the slow-cold crossing (ss, -40 °C, 0.665 V) (own rows) | ≤ 1.8, ≥ 2.1, ≥ 10 | | 1.502, 3.216, 87.5 | | line bench at ss |
| Worst adjacent spacing under mismatch, abs(mean) + 3σ over the first 10 seeds (ps) | ≤ 3 | 14.41 (pending) | 13.66 (pending) | 14.04 (pending) | line mismatch bench |
| Reaches and holds lock | 1 | 1 | 1 | 1 | settling run |
| Ripple in lock over refresh grants of both signs, peak to peak (ps) | ≤ 1.0 (stretch 0.5) | 0.562 | 0.592 | none: too few grants (pending) | ripple run of the loop bench |
| Bandwidth from the 10 ps step (MHz) | ≤ 50 | 17.5 | 19.8 | 16.4 | settling run |
| Model against the settling run on the step (%) | ≤ 20 | 8.9 | 10.8 | 12.9 | settling run and model |
| Correct count and sign of pump events | 1 | 1 | 1 | 1 | cycles run |
| Static error of n16 against ref (ps) | ±4 | -0.05 | 0.26 | -0.17 | cycles run |
| Worst spacing against T/32, no mismatch (ps) | ≤ 1 (own row) | 0.08 | 0.27 | 0.39 | cycles run |
| Monitor window flip-flops' sampling skew against the detector, crossings included (ps) | ≤ 0.3 (own row) | 0.000 | 0.000 | 0.000 | skew bench |
| Smallest error that trips the monitor, first 10 seeds and the kept draw (ps) | ≥ 10 | 11.61 | 10.37 | 11.70 | monitor bench |
| Largest error that does not trip the monitor, first 10 seeds and the kept draw (ps) | ≤ 22 | 21.78 | 22.82 (pending) | 21.41 | monitor bench |
| No trip in 64 cycles held at 0 and ±5 ps, 2.0 GHz (own row) | 1 | 1 | | | monitor bench |
| Fixed-error runs at -10 and +22 ps agree with the trips (own row) | 1 | 1 | 1 | 1 | monitor bench |
| Lock time from an 80 ps error (ns) | ≤ 2000 at ss | 996 | 1092 | 1188 | model |
| Phase error through 80 °C ramps, least-room ramps included (ps) | ±5 | -0.36 | 5.93 (pending) | -0.47 | model |
| Band changes in the ramps | 0 | 0 | 0 | 0 | model |
| Losses of lock in the ramps | 0 | 0 | 0 | 0 | model |
| Failed checks of the logic bench | 0 | 0 | | | logic bench (model) |
| Reference outside every band fails cleanly | 1 | 1 | | | logic bench (model) |
| Unknown outputs after reset | 0 | 0 | | | Icarus reset test |
| Routing violations of dll_ctrl | 0 | 0 | | | flow bench |
| Derate on cells and nets (%) | ≥ 5 | 5 | | | flow bench |
| Setup slack at the slow corner (ns) | ≥ 0 | -1.048 (pending) | | | flow bench |
| Hold slack at the slow corner (ns) | ≥ 0 | 0.062 | | | flow bench |
| Setup slack at the fast corner (ns) | ≥ 0 | 0.007 | | | flow bench |
| Hold slack at the fast corner (ns) | ≥ 0 | 0.020 | | | flow bench |
| A refresh grant up to 250 ps after clk_logic gives one precharge | 1 (own row) | 1 | 1 | 1 | refresh bench |

The flow bench times dll_ctrl at the kit's own slow and fast libraries, so
its rows stand in the tt column. The power and jitter rows have no bench in
this run.

The datasheet (`doc/datasheet.rst`) adds the ports, registers, tuning curves,
the lock transient and the margins at 0.30 fF of wire. Runs outside CI and
the results of earlier CI runs are in `doc/runs.rst`, and the design notes in
`doc/notes/` give the cause of every miss.

## Use

```
make settle    # the settling run's acquisition at tt, with a progress line every 2 ns; leaves build/settle/lock_transient_tt.png
make check     # netlists, logic and Python package, then pytest beside signoff run on every configuration
```

`make settle` takes about 10 minutes on an idle machine and exits 0 when the
loop locks. `make check` is the CI's test command (`.ci/run` calls it) and
took 4397 s in the CI run at the landing of revision bd45efa, just under
the 75 minutes that CI allows, 4635 s (over them) in a fresh clone of revision
1380ab8 alone on the machine, and 9690 s in the run of the table above, which
shared the machine with the doubled-wire run. Only a `signoff` run whose
last line reads SIGNOFF PASS is signed off. While the pending list holds
rows, the best verdict is SIGNOFF OPEN.

## Tools

The project needs the machine's ngspice 45 (with OSDI and XSPICE), xschem,
Icarus Verilog, Verilator 5.036 or newer, Yosys (with read_slang built in),
OpenROAD-flow-scripts with its OpenROAD under `$FLOW_HOME`, the ASAP7 kit
under `$PDK_ROOT`, Python 3.11 or newer, and the sign-off command `signoff`.
Every package that the Python code imports (numpy, numba, matplotlib, pytest,
cocotb) is served by PyPI and installed into `build/venv` by the Makefile.
The flow's own `make lvs` fails as installed, so the logic's flow leaves it
out.
