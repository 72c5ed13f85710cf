#!/bin/bash
# Runs the benches behind the datasheet's curves and plots them into doc/.
set -euo pipefail

out=build/plots
mkdir -p "$out"

# TOOLS
if ! command -v gnuplot >/dev/null; then
    apt-get update -qq
    apt-get install -y -qq gnuplot-nox
fi

# RUNS
# Two simulations at once; each run leaves its waveforms and post.log under $out.
simulate() {
    local config=$1 bench=$2 corner=$3 folder=$4
    shift 4
    rm -rf "$out/$folder"
    signoff sim "$config" "$bench" --corner "$corner" --out "$out/$folder" "$@" > "$out/$folder.log"
}
simulate signoff/channel.toml tau tt tau_tt &
simulate signoff/channel.toml linearity tt linearity_tt &
wait
simulate signoff/channel.toml wake ss_cold wake_ss_cold &
simulate signoff/channel.toml channel tt rate_tt --at period=500u,333.3u,200u,100u,66.67u,50u &
wait

# The model's sweeps, with parameters from a fresh run of the model bench at tt
make model-records > "$out/model_records.log"

# DATA
python3 - "$out" <<'PYTHON'
import pathlib
import re
import sys

out = pathlib.Path(sys.argv[1])


def columns(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if not rows or len(rows[0]) != len(names):
        raise SystemExit(f"{path}: no data or a header that does not match")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def figures(path):
    found = {}
    for line in path.read_text().split("\n"):
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# single pulse at 400 us, current into the membrane in nA
pulse = columns(out / "tau_tt/spec/tau/tt/tau.txt")
with open(out / "pulse.dat", "w") as handle:
    for time, current in zip(pulse["time"], pulse["i(vprobe)"]):
        handle.write(f"{(time - 400e-6) * 1e6:.3f} {abs(current) * 1e9:.5f}\n")

# mean current against input rate, with the least-squares line through the origin
means = figures(out / "linearity_tt/spec/linearity/tt/post.log")
rates = [1000, 2000, 5000, 10000, 20000]
values = [means[f"mean_na_{rate}"] for rate in rates]
slope = sum(r * v for r, v in zip(rates, values)) / sum(r * r for r in rates)
with open(out / "mean.dat", "w") as handle:
    for rate, value in zip(rates, values):
        handle.write(f"{rate / 1e3:g} {value:.5f} {slope * rate:.5f}\n")

# I_tau after the release of power-down at 3 ms, in nA
wake = columns(out / "wake_ss_cold/spec/wake/ss_cold/wake.txt")
with open(out / "wake.dat", "w") as handle:
    for time, current in zip(wake["time"], wake["i(vprobe_itau)"]):
        if time >= 2.9e-3:
            handle.write(f"{(time - 3e-3) * 1e6:.3f} {abs(current) * 1e9:.5f}\n")

# output interval rate of the transistors against input rate
with open(out / "rate_transistors.dat", "w") as handle:
    for period in ["500u", "333.3u", "200u", "100u", "66.67u", "50u"]:
        scale = {"m": 1e-3, "u": 1e-6}[period[-1]]
        found = figures(out / f"rate_tt/spec/channel/tt_period_{period}/post.log")
        handle.write(f"{1e-3 / (float(period[:-1]) * scale):g} {found['interval_rate_hz']:.2f}\n")
PYTHON

# PLOTS
gnuplot <<GNUPLOT
set terminal pngcairo size 640,400 font "sans,10"
set grid

set output "doc/plot_pulse.png"
set xlabel "time after the input pulse (us)"
set ylabel "synaptic current (nA)"
set xrange [-50:1000]
set yrange [0:2.5]
plot "$out/pulse.dat" using 1:2 with lines lw 2 title "tt, extracted synapse (edge glitch of the pulse clipped)"

set output "doc/plot_mean.png"
set xlabel "input rate (kHz)"
set ylabel "mean synaptic current (nA)"
set xrange [0:21]
set yrange [0:*]
set key top left
plot "$out/mean.dat" using 1:2 with points pt 7 ps 1.2 title "tt, extracted synapse", \
     "$out/mean.dat" using 1:3 with lines lw 1 title "least-squares line through the origin"

set output "doc/plot_wake.png"
set xlabel "time after the release of pd (us)"
set ylabel "I_{tau} (nA)"
set xrange [-100:1500]
set logscale y
set yrange [0.01:1000]
set key top right
plot "$out/wake.dat" using 1:2 with lines lw 2 title "ss\\\_cold"

set output "doc/plot_rate.png"
set xlabel "input rate (kHz)"
set ylabel "output interval rate (Hz)"
unset logscale y
set xrange [0:21]
set yrange [0:*]
set key top left
set key bottom right
plot "build/model/rate_transfer.txt" every ::1 using (\$1/1000):2 with linespoints lw 2 pt 6 title "model, parameters fitted at tt", \
     "$out/rate_transistors.dat" using 1:2 with points pt 7 ps 1.2 title "transistors, tt"
GNUPLOT
echo "plots written to doc/plot_*.png from the runs in $out"
