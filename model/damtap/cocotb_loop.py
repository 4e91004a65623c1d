"""cocotb test module: dll_ctrl in the simulator, closed around the loop model."""

import json
import os
import pathlib
import time
import zipfile

import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from damtap import model, tables
from damtap.cosim import ERROR, FRZ, LOCK, PUMP_EN

# band, preset, pump_en, frz, refresh_up and refresh_dn of the controls vector
CONTROL_MASK = 0xFF


def save_arrays(path, arrays):
    """An .npz that np.load reads, deflated at level 1.

    A million-cycle record took 4.4 s of CPU in np.savez_compressed (level 6)
    and takes 1.6 s at level 1 for the same size, since the float rows hardly
    compress at either level.
    """
    with zipfile.ZipFile(path, "w", zipfile.ZIP_DEFLATED, compresslevel=1) as archive:
        for name, values in arrays.items():
            with archive.open(f"{name}.npy", "w", force_zip64=True) as member:
                np.lib.format.write_array(member, np.asanyarray(values), allow_pickle=False)


class Run:
    """One run: a fresh model, the RTL from reset, and the per-cycle record."""

    def __init__(self, dut, table, spec, folder):
        self.dut = dut
        self.spec = spec
        self.folder = folder
        self.loop = model.LoopModel(table, spec["frequency_hz"], spec["temperature_c"], spec["band"],
                                    spec["vtune_v"], duty_error_ps=float(spec.get("duty_error_ps", 0.0)),
                                    half_periods=bool(spec.get("half_periods", False)))
        size = int(spec.get("expected_cycles", 4096))
        self.controls = np.zeros(size, dtype=np.int16)
        self.decisions = np.zeros(size, dtype=np.int16)
        self.temperatures = np.zeros(size)
        self.cycle = 0
        self.marks = []
        self.reads = []
        self.conditions = []
        self.timings = []
        self.cpu_timings = []
        self.release_cycle = -1
        self.forced = None
        self.forced_lol = None
        self.bus = None
        self.writing = 0
        self.driven = -1
        self.falling = FallingEdge(dut.clk_logic)
        self.outputs = dut.controls
        self.inputs = dut.decisions

    def _grow(self):
        for name in ("controls", "decisions", "temperatures"):
            array = getattr(self, name)
            setattr(self, name, np.concatenate([array, np.zeros_like(array)]))

    async def step(self):
        """One logic cycle: read the controls after the rising edge, run the model, drive the words."""
        await self.falling
        # The integer is read through the GPI handle, because building a LogicArray every
        # cycle costs a third of the cycle. The Icarus reset test covers unknown outputs.
        value = self.outputs._handle.get_signal_val_long()
        if self.bus is not None:
            address, data, write = self.bus
            self.dut.bus_address.value = address
            self.dut.bus_write_data.value = data
            self.dut.bus_write.value = write
            self.bus = None
            self.writing = write
        elif self.writing:
            self.dut.bus_write.value = 0
            self.writing = 0
        # the model's control word and words are packed as the testbench's vectors
        packed = self.loop.logic_cycle_packed(value & CONTROL_MASK)
        if self.forced is not None:
            pd_a, pd_b, lol_hit = self.forced
            packed = pd_a | (pd_b << 4) | (lol_hit << 8)
        elif self.forced_lol is not None:
            packed = (packed & 0xFF) | (self.forced_lol << 8)
        # Deposited at once through the GPI handle: cocotb would hold the write for a ReadWrite
        # phase, a second wake each cycle, and dll_ctrl samples the words only at the next rising edge.
        # The handle is cocotb's own, so pyproject holds cocotb to 2.1.
        if packed != self.driven:
            self.inputs._handle.set_signal_val_int(0, packed)
            self.driven = packed
        cycle = self.cycle
        if cycle == self.controls.size:
            self._grow()
        self.controls[cycle] = value
        self.decisions[cycle] = packed
        self.temperatures[cycle] = self.loop.temperature_c
        self.cycle = cycle + 1
        return value

    async def run(self, cycles, until=None):
        """Up to cycles logic cycles, stopping at the first one that shows the condition."""
        bit = {"lock": LOCK, "error": ERROR, "unlock": LOCK, "pump_en": PUMP_EN, "frz": FRZ}.get(until)
        if until is not None and bit is None:
            raise ValueError(f"unknown condition {until}")
        wanted = 0 if until == "unlock" else 1
        for _ in range(int(cycles)):
            value = await self.step()
            if bit is not None and (value >> bit) & 1 == wanted:
                return True
        return until is None

    async def operation(self, op):
        started, used, first = time.perf_counter(), time.process_time(), self.cycle
        await self._operation(op)
        if self.cycle - first >= 1000:
            self.timings.append((op["op"], op.get("tag", ""), self.cycle - first, time.perf_counter() - started))
            self.cpu_timings.append((op["op"], op.get("tag", ""), self.cycle - first, time.process_time() - used))

    async def _operation(self, op):
        kind = op["op"]
        if kind == "reset":
            self.dut.rst_n.value = 0
            await self.run(op.get("cycles", 4))
            self.dut.rst_n.value = 1
            self.release_cycle = self.cycle
            self.marks.append(("release", self.cycle))
        elif kind == "write":
            self.bus = (int(op["address"]), int(op["data"]) & 0xFFFFFFFF, 1)
            await self.step()
        elif kind == "read":
            self.bus = (int(op["address"]), 0, 0)
            await self.step()
            await self.step()
            self.reads.append((op.get("tag", ""), int(op["address"]), int(self.dut.bus_read_data.value), self.cycle))
        elif kind == "run":
            met = await self.run(op["cycles"], op.get("until"))
            self.conditions.append((op.get("tag", ""), op.get("until") or "", bool(met), self.cycle))
        elif kind == "mark":
            self.marks.append((op["tag"], self.cycle))
        elif kind == "temperature":
            self.loop.set_temperature(op["c"])
        elif kind == "frequency":
            self.loop.set_frequency(op["hz"])
        elif kind == "ramp":
            start, end, cycles = float(op["from_c"]), float(op["to_c"]), int(op["cycles"])
            self.marks.append((op.get("tag", "ramp") + "_start", self.cycle))
            for index in range(cycles):
                self.loop.set_temperature(start + (end - start) * index / cycles)
                await self.step()
            self.loop.set_temperature(end)
            self.marks.append((op.get("tag", "ramp") + "_end", self.cycle))
        elif kind == "force":
            self.marks.append((op.get("tag", "force"), self.cycle))
            for pd_a, pd_b, lol_hit in op["words"]:
                self.forced = (int(pd_a), int(pd_b), int(lol_hit))
                await self.step()
            self.forced = None
            self.marks.append((op.get("tag", "force") + "_end", self.cycle))
        elif kind == "force_lol":
            # lol_hit alone, from a pattern repeated over the cycles; the model keeps the words
            self.marks.append((op.get("tag", "force_lol"), self.cycle))
            pattern = [int(value) for value in op["pattern"]]
            for index in range(int(op.get("cycles", len(pattern)))):
                self.forced_lol = pattern[index % len(pattern)]
                await self.step()
            self.forced_lol = None
            self.marks.append((op.get("tag", "force_lol") + "_end", self.cycle))
        else:
            raise ValueError(f"unknown operation {kind}")

    def save(self):
        record = self.loop.record()
        arrays = {f"model_{name}": values for name, values in record.items()}
        if self.spec.get("half_periods"):
            arrays.update({f"half_{name}": values for name, values in self.loop.half_record().items()})
        arrays["controls"] = self.controls[:self.cycle]
        arrays["decisions"] = self.decisions[:self.cycle]
        arrays["temperature_c"] = self.temperatures[:self.cycle]
        path = self.folder / f"{self.spec['name']}.npz"
        save_arrays(path, arrays)
        summary = {
            "name": self.spec["name"],
            "cycles": self.cycle,
            "release_cycle": self.release_cycle,
            "marks": self.marks,
            "reads": self.reads,
            "conditions": self.conditions,
            "timings": self.timings,
            "cpu_timings": self.cpu_timings,
            "record": str(path),
        }
        return summary


@cocotb.test()
async def closed_loop(dut):
    plan_path = pathlib.Path(os.environ["DAMTAP_COSIM_PLAN"])
    plan = json.loads(plan_path.read_text())
    folder = plan_path.parent
    table = tables.load(plan["tables"])
    dut.rst_n.value = 0
    dut.decisions.value = 0
    dut.bus_address.value = 0
    dut.bus_write_data.value = 0
    dut.bus_write.value = 0
    # the clock's start from X reads as a falling edge at time 0
    await RisingEdge(dut.clk_logic)
    summaries = []
    for spec in plan["runs"]:
        started = time.time()
        run = Run(dut, table, spec, folder)
        for op in spec["ops"]:
            await run.operation(op)
        summary = run.save()
        summary["seconds"] = time.time() - started
        summaries.append(summary)
        # results so far, so that a crash later still leaves them
        (folder / plan["summary"]).write_text(json.dumps(summaries, indent=1) + "\n")
