"""Small plots for the datasheet."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402


def lock_transient(path, times, errors, lock_at, frz_at, corner):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(times * 1e9, errors * 1e12, ".-", markersize=2, linewidth=0.8)
    for when, label, style in ((frz_at, "frz", "--"), (lock_at, "lock", ":")):
        if when is not None:
            axis.axvline(when * 1e9, color="k", linestyle=style, linewidth=0.8, label=label)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("phase error e (ps)")
    axis.set_title(f"Settling run at {corner}: n16 against ref")
    if frz_at is not None or lock_at is not None:
        axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
