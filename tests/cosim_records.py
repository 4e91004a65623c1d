"""Records of cocotb runs written by hand, for the tests of their figures and checks."""

import json

import numpy as np

from damtap import cosim


def make_record(folder, name, controls, errors, marks=(), conditions=(), halves=None, reads=(), arrays=None):
    arrays = dict(arrays or {}, **{"controls": np.asarray(controls, dtype=np.int16),
                                   "model_error_ps": np.asarray(errors, dtype=float),
                                   "decisions": np.zeros(len(controls), dtype=np.int16)})
    if halves is not None:
        arrays.update({f"half_{key}": value for key, value in halves.items()})
    path = folder / f"{name}.npz"
    np.savez(path, **arrays)
    summary = {"name": name, "cycles": len(controls), "release_cycle": 4, "marks": list(marks), "reads": list(reads),
               "conditions": list(conditions), "record": str(path), "timings": []}
    return cosim.Record(json.loads(json.dumps(summary)))
