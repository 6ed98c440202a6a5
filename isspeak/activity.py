"""Activity-hold runs.

benches/activity_hold.sp is generated here: python3 -m isspeak.activity > benches/activity_hold.sp
"""

from .prbs import prbs, pwl_card, pwl_points

UI = 62.5e-12
EDGE = 15e-12
# Bit n spans START + n*UI, so that the half-rate clocks of the benches (source rising at 27.5 ps +
# k*125 ps) sample each bit near its centre behind the sampler clock buffer.
START = 10e-12
SWING = 0.3


def _idle_at(bits, parity, level):
    """Append two bits of the opposite level and start an idle at level on a bit of the given parity;
    return the idle's first index.

    The idle's first bit is the last transition of the data. It differs from the bit two before it,
    so the decision that ends the data moves the output of its own sampler (even bits on clk, odd bits
    on clkb), and the benches time the idle from that edge.
    """
    bits += [1 - level, 1 - level]
    if len(bits) % 2 != parity:
        bits.append(1 - level)
    return len(bits)


def bench_pattern(idle=32, resume=48):
    """Return (bits, marks) of the activity_hold bench.

    The line idles at one with the cell disabled, carries PRBS7 (a warm-up and then one whole period),
    idles at one from an even bit, resumes, idles at zero from an odd bit and resumes again. marks
    gives the bit indices that the bench's measures use.
    """
    bits = [1] * 20
    marks = {"data": len(bits), "enable": 30}
    bits += prbs(7, 151)
    marks["window"] = marks["data"] + 24
    marks["window_end"] = marks["window"] + 127
    for name, parity, level, seed in (("ones", 0, 1, 0x35), ("zeros", 1, 0, 0x5A)):
        first = _idle_at(bits, parity, level)
        bits += [level] * idle
        marks[f"idle_{name}"] = first
        marks[f"resume_{name}"] = len(bits)
        bits += [1 - level] + prbs(7, resume - 1, seed=seed)
    return bits, marks


def characterisation_pattern(data=12, idle=24, resume=44):
    """Return (bits, marks) of the characterisation's short run: PRBS7, an idle at one from an even
    bit, and PRBS7 again."""
    bits = prbs(7, data)
    first = _idle_at(bits, 0, 1)
    bits += [1] * idle
    marks = {"idle": first, "resume": len(bits)}
    bits += [0] + prbs(7, resume - 1, seed=0x35)
    return bits, marks


def sources(bits, start=START):
    """Differential CML data at the last la_stage's levels (vdd and vdd - 0.3 V) with 15 ps edges."""
    high, low = "vdd", f"vdd-{SWING}"
    return [pwl_card("Vdata_p", "data0_p", "0", pwl_points(bits, UI, EDGE, start, low, high)),
            pwl_card("Vdata_n", "data0_n", "0", pwl_points(bits, UI, EDGE, start, high, low))]


def bit_start(index, start=START):
    return start + index * UI


def wires(*nets):
    return [f"Cw_{net} {net} 0 {{1f*wire_scale*cap_scale}}" for net in nets]


def circuit(bits, enable_bit, supply="vdd_hold"):
    """Lines of the circuit around the cell: clocks, data, both samplers, the enable and tap_mux as the load.

    The cell sits on its own supply, so its current reads alone.
    """
    rise = bit_start(enable_bit) * 1e12
    return [
        "* supplies, the cell on its own",
        "Vdd vdd 0 {vdd}",
        f"V{supply[4:]} {supply} 0 {{vdd}}",
        ".csparam half={vdd/2}",
        "",
        "* half-rate clocks through the sampler clock buffer, 50 ohm sources with 15 ps edges",
        "Vclk clk0 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)",
        "Vclkb clkb0 0 pulse({vdd} 0 20p 15p 15p 47.5p 125p)",
        "Rclk clk0 clk_in 50",
        "Rclkb clkb0 clkb_in 50",
        "xbuffer clk_in clkb_in clk clkb vdd 0 clock_buffer",
        "",
        "* 16 Gb/s data at the last la_stage's levels through its 500 ohm, 15 ps edges",
        *sources(bits),
        "Rdata_p data0_p in_p {500*res_scale}",
        "Rdata_n data0_n in_n {500*res_scale}",
        "",
        "* samplers, even bits on clk and odd bits on clkb",
        "xsampler_even in_p in_n clk q_even qb_even vdd 0 strongarm",
        "xsampler_odd in_p in_n clkb q_odd qb_odd vdd 0 strongarm",
        "Cload_qb_even qb_even 0 {1.5f*cap_scale}",
        "Cload_qb_odd qb_odd 0 {1.5f*cap_scale}",
        "",
        f"* enable through 1 kohm, rising at bit {enable_bit}",
        f"Venable enable_source 0 PWL(0 0 {rise - 7.5:.1f}p 0 {rise + 7.5:.1f}p {{vdd}})",
        "Renable enable_source enable 1k",
        "",
        "* cell under test, bias from the bias block",
        "xbias vdd 0 nbias bias",
        f"xhold q_even q_odd enable run_hold {supply} 0 nbias activity_hold",
        "",
        "* tap_mux as the load at tap 1, the logic's hold low, peak inputs at the detectors' level",
        "Vpeak peak_source 0 {0.65*vdd}",
        "Rpeak peak_source peak 1k",
        "Rtap1 tap1 0 1k",
        "Rtap0 tap0 0 1k",
        "Rlogic_hold hold 0 1k",
        "xmux peak peak peak peak peak peak peak peak tap1 tap0 hold run_hold int_p int_n en_a en_b en_c en_d vdd 0 "
        "tap_mux",
        "",
        "* wires between blocks",
        *wires("in_p", "in_n", "clk", "clkb", "q_even", "q_odd", "enable", "nbias", "run_hold", "peak", "int_p",
               "int_n", "en_a", "en_b", "en_c", "en_d"),
    ]


def _ps(time):
    return f"{time * 1e12:.2f}p"


def bench_deck(idle=32, resume=48):
    """Return the activity_hold bench deck."""
    bits, marks = bench_pattern(idle, resume)
    decided = lambda k: _ps(bit_start(k) + UI / 2)
    window = (_ps(bit_start(marks["window"] + 1)), _ps(bit_start(marks["window_end"] + 1)))
    grid = [round(bit_start(marks[name] + 1) / 0.5e-12) for name in ("window", "window_end")]
    samplers = {0: "v(q_even)", 1: "v(q_odd)"}
    measures = []
    for name in ("ones", "zeros"):
        first, again = marks[f"idle_{name}"], marks[f"resume_{name}"]
        measures.append(f"meas tran latency_{name} trig {samplers[first % 2]} val=half cross=1 td={decided(first)} "
                        f"targ v(run_hold) val=half rise=1 td={decided(first)}")
        measures.append(f"meas tran release_{name} trig {samplers[again % 2]} val=half cross=1 td={decided(again)} "
                        f"targ v(run_hold) val=half fall=1 td={decided(again)}")
    figures = ["latency_ones_ps", "latency_zeros_ps", "latency_min_ps", "latency_max_ps", "latency_min_ui",
               "latency_max_ui", "release_ones_ps", "release_zeros_ps", "release_min_ps", "release_max_ps",
               "run_hold_peak_mv", "run_hold_disabled_mv", "supply_current_ua"]
    lines = [
        "* Activity hold testbench",
        "* Generated by isspeak.activity (python3 -m isspeak.activity > benches/activity_hold.sp).",
        "",
        *circuit(bits, marks["enable"]),
        "",
        ".control",
        "set num_threads=1",
        f"tran 0.5p {_ps(bit_start(len(bits)))} 0 1p",
        "",
        "* The line idles at one with the cell disabled, then carries PRBS7 (24 bits, then one whole period),",
        "* idles at one from an even bit, resumes, idles at zero from an odd bit and resumes again.",
        "* Latency runs from the sampler edge that decides the idle's first bit to run_hold rising through",
        "* half the supply, release from the edge that decides the first bit after the idle to its fall.",
        *measures,
        "",
        "* supply current and run_hold over the decisions of one whole PRBS7 period, one UI after its bits",
        f"meas tran hold_current avg i(vhold) from={window[0]} to={window[1]}",
        f"meas tran run_hold_peak max v(run_hold) from={window[0]} to={window[1]}",
        f"meas tran run_hold_disabled max v(run_hold) from=100p to={_ps(bit_start(marks['enable']))}",
        "",
        "let latency_ones_ps = latency_ones * 1e12",
        "let latency_zeros_ps = latency_zeros * 1e12",
        "let release_ones_ps = release_ones * 1e12",
        "let release_zeros_ps = release_zeros * 1e12",
        "let latency_min_ps = min(latency_ones_ps, latency_zeros_ps)",
        "let latency_max_ps = max(latency_ones_ps, latency_zeros_ps)",
        "let release_min_ps = min(release_ones_ps, release_zeros_ps)",
        "let release_max_ps = max(release_ones_ps, release_zeros_ps)",
        f"let latency_min_ui = latency_min_ps / {UI * 1e12:g}",
        f"let latency_max_ui = latency_max_ps / {UI * 1e12:g}",
        "let supply_current_ua = -1e6 * hold_current",
        "let run_hold_peak_mv = 1000 * run_hold_peak",
        "let run_hold_disabled_mv = 1000 * run_hold_disabled",
        *(f'echo "{name} = $&{name}"' for name in figures),
        "",
        "* held fraction, the share of the same window with run_hold above half the supply, on a 0.5 ps grid",
        "linearize v(run_hold)",
        "let above = v(run_hold) gt half",
        f"let first = {grid[0]}",
        f"let last = {grid[1]}",
        "let held_fraction = mean(above[first, last])",
        "let counted = length(above[first, last])",
        "if counted <> last - first + 1",
        '  echo "Error: the held-fraction window holds $&counted points"',
        "end",
        'echo "held_fraction = $&held_fraction"',
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(bench_deck(), end="")
