import argparse

from wistim.curves import caption, save
from wistim.raw import read_raw
from wistim.report import run


def plot_pulse(raw, path, current="i(vel)", e1="v(e1)", e2="v(e2)", title=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    raw.require([current, e1, e2])
    time = raw.time * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    upper.plot(time, raw[current] * 1e3, color="tab:blue")
    upper.set_ylabel(f"{current} (mA)")
    upper.grid(True, alpha=0.3)
    lower.plot(time, raw[e1], label=e1, color="tab:red")
    lower.plot(time, raw[e2], label=e2, color="tab:green")
    lower.plot(time, raw[e1] - raw[e2], label=f"{e1} - {e2}", color="black", linewidth=0.8)
    lower.set_ylabel("V")
    lower.set_xlabel("time (us)")
    lower.legend(loc="best", fontsize="small")
    lower.grid(True, alpha=0.3)
    upper.set_title(title or f"{raw.path.name}: electrode current and voltage", fontsize="medium")
    figure.tight_layout()
    save(figure, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wistim.plot", description="Plot a pulse into a PNG file.")
    parser.add_argument("--raw", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--current", default="i(vel)")
    parser.add_argument("--e1", default="v(e1)")
    parser.add_argument("--e2", default="v(e2)")
    parser.add_argument("--what", default="Full-scale pulse", help="first words of the title")
    options = parser.parse_args(arguments)

    title = f"{options.what}, electrode current and voltage\n{caption([options.raw])}"
    plot_pulse(read_raw(options.raw), options.out, options.current, options.e1, options.e2, title)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    run(main, "wistim.plot")
