"""Characterisation decks."""

import re
from pathlib import Path

from . import activity as activity_runs
from . import deck
from .prbs import prbs, pwl_card

UI = deck.UI
EDGE = deck.EDGE
START = 100e-12
WIRE = "{1f*wire_scale*cap_scale}"

# pulse run: one zero bit on the victim, then on each aggressor, 26 UI apart, then a run of zeros on
# the victim whose edges give the victim's pulse and the data delay
PULSE_BITS = 116
PULSE_VICTIM = 2
PULSE_AGGRESSOR_1 = 28
PULSE_AGGRESSOR_2 = 54
ZERO_RUN = (80, 96)

# detector run: the pad idles at its mid-level, carries PRBS7 about it, then about it plus
# DETECTOR_SHIFT, then holds a one
DETECTOR_IDLE = 4
DETECTOR_DATA = 32
DETECTOR_HOLD = 16
DETECTOR_WINDOW = 16
DETECTOR_SHIFT = 0.005

# sampler sweep, input step instants about the second clock edge (source rising at 152.5 ps)
COARSE_STEPS = [136e-12 + 6e-12 * k for k in range(11)]
FINE_COUNT = 7

CORRECTION_STEP = 0.04

# duty loops' search, first slopes of the difference and common inputs against each preset
CLOCK_SLOPE_NAMES = ("slope_pp", "slope_pt", "slope_tp", "slope_tt")
CLOCK_SLOPES = (1.6, 0.0, 0.0, 0.05)
# share of vdd at the duty sense's reference, its divider's ratio
HALF_SHARE = 98.3 / 198.3

# held integrator run, drift read from HELD_SETTLE to HELD_STOP
HELD_SETTLE = 400e-9
HELD_STOP = 1200e-9

OFFSET_LOOP = deck.ROOT / "benches" / "offset_loop.sp"


def lines(*groups):
    return "\n".join(line for group in groups for line in ([group] if isinstance(group, str) else group)) + "\n"


def wires(*nets):
    return [f"Cw_{net} {net} 0 {WIRE}" for net in nets]


def header_lines(title, header, netlist, files):
    return [f"* {title}", deck.includes(header, netlist, files), ""]


def control(*body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *body, ".endc", ".end"]


def transmitter(name, data, pad, supply, files):
    """Return a transmitter instance whose launch selects (if the parent has them) sit at code 0."""
    path = next(path for path in files if path.stem == "transmitter")
    ports = deck.ports(Path(path).read_text(), "transmitter")
    nets = {"data": data, "pad": pad, "vdd": supply, "vss": "0", "sel1": "0", "sel0": "0"}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise ValueError(f"transmitter has ports {unknown} that the characterisation does not know")
    return f"x{name} {' '.join(nets[port] for port in ports)} transmitter"


def source(name, bits, start):
    """Data source through 50 ohm with 15 ps edges; bit n is launched at start + n*UI."""
    return deck.data_source(name, bits, start)


def sampler_clocks(supply):
    """8 GHz clocks for sampler loads, through 50 ohm and the sampler clock buffer."""
    return [
        "Vclk_source clk_source 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)",
        "Vclkb_source clkb_source 0 pulse({vdd} 0 20p 15p 15p 47.5p 125p)",
        "Rclk_source clk_source clk_in 50",
        "Rclkb_source clkb_source clkb_in 50",
        f"xclock_buffer clk_in clkb_in clk clkb {supply} 0 clock_buffer",
        *wires("clk", "clkb"),
    ]


def samplers(in_p, in_n, supply):
    return [
        f"xsampler_even {in_p} {in_n} clk q_even qb_even {supply} 0 strongarm",
        f"xsampler_odd {in_p} {in_n} clkb q_odd qb_odd {supply} 0 strongarm",
        *(f"Cload_{net} {net} 0 {{1.5f*cap_scale}}" for net in ("q_even", "qb_even", "q_odd", "qb_odd")),
    ]


def package(victim, aggressor_1, aggressor_2, files):
    """Three transmitters from their data sources through the package into their pads, the victim on
    vdd_tx and the aggressors on vdd_agg, the victim's pad on vdd_rx."""
    return [
        "* data sources",
        source("data_v", victim, START), source("data_a1", aggressor_1, START),
        source("data_a2", aggressor_2, START), "",
        "* transmitters, package and pads",
        transmitter("tx_v", "data_v", "tx_v", "vdd_tx", files),
        transmitter("tx_a1", "data_a1", "tx_a1", "vdd_agg", files),
        transmitter("tx_a2", "data_a2", "tx_a2", "vdd_agg", files),
        "xchannel tx_a1 tx_v tx_a2 rx_a1 rx_v rx_a2 0 package_channel",
        "xpad_v rx_v vdd_rx 0 rx_pad", "xpad_a1 rx_a1 vdd_agg 0 rx_pad", "xpad_a2 rx_a2 vdd_agg 0 rx_pad", "",
    ]


def pulse_bits():
    victim = [1] * PULSE_BITS
    victim[PULSE_VICTIM] = 0
    victim[ZERO_RUN[0]:ZERO_RUN[1]] = [0] * (ZERO_RUN[1] - ZERO_RUN[0])
    aggressor_1 = [1] * PULSE_BITS
    aggressor_1[PULSE_AGGRESSOR_1] = 0
    aggressor_2 = [1] * PULSE_BITS
    aggressor_2[PULSE_AGGRESSOR_2] = 0
    return victim, aggressor_1, aggressor_2


def pulse(header, netlist, files, corr_p, corr_n):
    """Three transmitters through the package into the pads, the victim into the receiver's amplifier
    and detectors with the correction held at the loop's preset corr_p, corr_n, and the samplers on
    their clocks. The offset loop's time constant is some 50 times this run, so its integrator is
    replaced by the preset levels."""
    victim, aggressor_1, aggressor_2 = pulse_bits()
    stop = START + PULSE_BITS * UI
    return lines(
        header_lines("Pulse responses and data delay at the victim", header, netlist, files),
        "* supplies",
        "Vtx vdd_tx 0 {vdd}", "Vagg vdd_agg 0 {vdd}", "Vrx vdd_rx 0 {vdd}", "Vck vdd_ck 0 {vdd}", "",
        package(victim, aggressor_1, aggressor_2, files),
        "* victim amplifier and detectors, correction at the loop's preset",
        chain("rx_v", "vdd_rx", corr_p=f"{corr_p:.6f}", corr_n=f"{corr_n:.6f}"),
        "* samplers on their clocks",
        sampler_clocks("vdd_ck"), samplers("s4_p", "s4_n", "vdd_ck"), "",
        control(f"tran 0.5p {stop * 1e12:.1f}p 0 1p", "linearize", "wrdata pulse v(rx_v) v(s4_p) v(s4_n)"),
    )


def operating_point(header, netlist, files):
    """The data loop's operating point with the pad at its mid-level, as the lane takes its presets."""
    nodes, _ = deck.presets(files, netlist)
    return deck.operating_point(header, netlist, files, nodes), nodes


LAUNCH_SEGMENT = 1000e-12
LAUNCH_PERIOD = 500e-12
CODE_SEGMENT = 250e-12
CODE_SETTLE = 250e-12


def code_sources(name, bits, changes):
    """PWL sources through 1 kohm for code bits, switched at the given instants to each next code."""
    cards = []
    for bit in range(bits):
        points = [(0.0, 0.0)]
        for code, change in enumerate(changes, start=1):
            level, previous = code >> bit & 1, (code - 1) >> bit & 1
            if level != previous:
                points += [(change, float(previous)), (change + 5e-12, float(level))]
        scaled = [(time, "vdd" if level else 0.0) for time, level in points]
        cards.append(pwl_card(f"V{name}{bit}", f"{name}{bit}_source", "0", scaled))
        cards.append(f"R{name}{bit} {name}{bit}_source {name}{bit} 1k")
    return cards


def launch(header, netlist, files):
    """tx_launch at each code for two periods of a 2 GHz square wave, loaded by the driver.

    At 8 GHz a delay near 125 ps (code 3 at ss with doubled wires) cannot be told from one a period
    shorter, so the input's edges sit 250 ps apart. The code changes 10 ps before each segment, and
    the edges measured enter 550 and 800 ps into it, after the selector has settled.
    """
    changes = [code * LAUNCH_SEGMENT - 10e-12 for code in range(1, 4)]
    return lines(
        header_lines("Launch delay at each code", header, netlist, files),
        "Vdd vdd 0 {vdd}",
        "* 2 GHz square wave into the launch cell, 50 ohm with 15 ps edges, rising at 50 ps + k*500 ps",
        "Vin in_source 0 pulse(0 {vdd} 42.5p 15p 15p 235p 500p)",
        "Rin in_source in 50",
        *code_sources("sel", 2, changes),
        "xlaunch in out sel1 sel0 vdd 0 tx_launch",
        "* driver as the load, its pad terminated as on the package",
        "xdriver out pad vdd 0 tx_driver",
        "xpad pad 0 tx_pad",
        "Rterm pad vdd 50",
        *wires("in", "out", "pad", "sel0", "sel1"), "",
        control(f"tran 0.25p {4 * LAUNCH_SEGMENT * 1e12:.0f}p 0 0.5p", "linearize",
                "wrdata launch v(in) v(out)"),
    )


# Each clock's area over one period that starts and ends while it is low, because a measure's window
# end moves to the next time point, which adds nothing there. Needs period and clk_rise_1.
CLOCK_AREAS = [
    "  let clk_start = clk_rise_1 - period / 4",
    "  let clk_end = clk_start + period",
    "  let clkb_start = clk_rise_1 + period / 4",
    "  let clkb_end = clkb_start + period",
    "  meas tran area_clk integ v(clk) from=$&clk_start to=$&clk_end",
    "  meas tran area_clkb integ v(clkb) from=$&clkb_start to=$&clkb_end",
]


def clock(header, netlist, files, nbias, vref, steps=3):
    """Clock path at phase code 0, both duty integrators searched for their settled values, both
    samplers as loads.

    The duty loops settle over tens of ns, so each run presets the integrators and reads their
    settled inputs from the duty cycles of clk and clkb (as the clock-path bench does). A secant
    search in both presets over steps runs (Broyden's update of a diagonal start) sets the presets,
    and the last run is written out.
    """
    return lines(
        header_lines("Clock path delay, code 0", header, netlist, files),
        "Vtx vdd_tx 0 {vdd}", "Vterm vdd_term 0 {vdd}", "Vrx vdd_rx 0 {vdd}", "Vsampler vdd_sampler 0 {vdd}",
        ".csparam half={vdd/2}", "",
        "* 8 GHz clock source, rising at 27.5 ps + k*125 ps",
        "Vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)",
        "Rclock clock_source data 50",
        transmitter("tx_clk", "data", "tx_pad", "vdd_tx", files),
        "xtrace tx_pad pad 0 package_trace",
        "xpad pad vdd_term 0 rx_pad", "",
        "* bias and reference at code 8, as in the lane",
        "xbias vdd_rx 0 nbias bias",
        "xladder vdd_rx 0 0 0 vref vdd_rx 0 reference_ladder",
        "xclock pad vref clk clkb 0 0 0 0 vdd_rx 0 nbias clock_receiver", "",
        "* samplers as the clock loads, inputs at the CML levels through the la_stage's 500 ohm",
        "Vsample_p sample0_p 0 {vdd-0.145}", "Vsample_n sample0_n 0 {vdd-0.155}",
        "Rsample_p sample0_p sample_p {500*res_scale}", "Rsample_n sample0_n sample_n {500*res_scale}",
        "xsampler_even sample_p sample_n clk q_even qb_even vdd_sampler 0 strongarm",
        "xsampler_odd sample_p sample_n clkb q_odd qb_odd vdd_sampler 0 strongarm",
        *wires("pad", "vref", "nbias", "clk", "clkb"), "",
        "* slow nodes preset, the duty integrators at the searched presets",
        ".param preset=0 trim=0",
        f".ic v(nbias)={nbias:.6f} v(vref)={vref:.6f}",
        ".ic v(xclock.avg_p)={vdd/2} v(xclock.avg_n)={vdd/2} v(xclock.mean)={vdd/2} "
        f"v(xclock.half)={{vdd*{HALF_SHARE:.6f}}}",
        ".ic v(xclock.corr_p)={9/14*vdd+preset/2} v(xclock.corr_n)={9/14*vdd-preset/2}",
        ".ic v(xclock.trim_p)={9/14*vdd+trim/2} v(xclock.trim_n)={9/14*vdd-trim/2}", "",
        control(
            "let step = 0",
            "let preset_now = 0",
            "let trim_now = 0",
            "let preset_before = 0",
            "let trim_before = 0",
            "let error_before = 0",
            "let common_before = 0",
            *(f"let {name} = {value}" for name, value in zip(CLOCK_SLOPE_NAMES, CLOCK_SLOPES)),
            f"while step < {steps}",
            "  alterparam preset = $&preset_now",
            "  alterparam trim = $&trim_now",
            "  reset",
            "  tran 0.5p 1.25n 0 1p uic",
            "  meas tran clk_rise_1 when v(clk)=half rise=1 td=0.75n",
            "  meas tran clk_fall_1 when v(clk)=half fall=1 td=clk_rise_1",
            "  meas tran clk_rise_3 when v(clk)=half rise=3 td=0.75n",
            "  meas tran clk_fall_3 when v(clk)=half fall=3 td=clk_rise_1",
            "  meas tran clkb_rise_1 when v(clkb)=half rise=1 td=0.75n",
            "  meas tran clkb_fall_1 when v(clkb)=half fall=1 td=clkb_rise_1",
            "  meas tran clkb_rise_3 when v(clkb)=half rise=3 td=0.75n",
            "  meas tran clkb_fall_3 when v(clkb)=half fall=3 td=clkb_rise_1",
            "  let period = (clk_rise_3 - clk_rise_1) / 2",
            "  let high_clk = ((clk_fall_1 - clk_rise_1) + (clk_fall_3 - clk_rise_3)) / 2",
            "  let high_clkb = ((clkb_fall_1 - clkb_rise_1) + (clkb_fall_3 - clkb_rise_3)) / 2",
            "  let error_now = 2 * half * (high_clk - high_clkb) / period",
            # The mean filter settles to the clocks' area.
            *CLOCK_AREAS,
            f"  let common_now = 2 * half * {HALF_SHARE:.6f} - (area_clk + area_clkb) / (2 * period)",
            "  echo \"search step $&step preset $&preset_now V trim $&trim_now V settled inputs $&error_now V "
            "$&common_now V\"",
            "  if step gt 0",
            "    let step_p = preset_now - preset_before",
            "    let step_t = trim_now - trim_before",
            "    let norm = step_p * step_p + step_t * step_t",
            "    if norm gt 0",
            "      let left_p = error_now - error_before - slope_pp * step_p - slope_pt * step_t",
            "      let left_t = common_now - common_before - slope_tp * step_p - slope_tt * step_t",
            "      let slope_pp = slope_pp + left_p * step_p / norm",
            "      let slope_pt = slope_pt + left_p * step_t / norm",
            "      let slope_tp = slope_tp + left_t * step_p / norm",
            "      let slope_tt = slope_tt + left_t * step_t / norm",
            "    end",
            "  end",
            "  let preset_before = preset_now",
            "  let trim_before = trim_now",
            "  let error_before = error_now",
            "  let common_before = common_now",
            "  let determinant = slope_pp * slope_tt - slope_pt * slope_tp",
            "  let preset_now = preset_before - (slope_tt * error_now - slope_pt * common_now) / determinant",
            "  let trim_now = trim_before - (slope_pp * common_now - slope_tp * error_now) / determinant",
            "  let step = step + 1",
            "end",
            "linearize",
            "wrdata clock v(clock_source) v(tx_pad) v(pad) v(vref) v(xclock.s4_p) v(xclock.s4_n) v(xclock.d_p) "
            "v(xclock.d_n) v(clk) v(clkb) v(xclock.corr_p) v(xclock.corr_n) v(xclock.trim_p) v(xclock.trim_n)",
        ),
    )


def delay_codes(header, netlist, files):
    """Delay line over its 16 codes in one run, two clock periods a code, loaded as in the clock path.

    The input rises at CODE_SETTLE + 27.5 ps + code*CODE_SEGMENT. Each code is set 130 ps before its
    rising edge, after the previous code's edge has reached clk.
    """
    changes = [CODE_SETTLE + 27.5e-12 + code * CODE_SEGMENT - 130e-12 for code in range(1, 16)]
    stop = CODE_SETTLE + 16 * CODE_SEGMENT
    return lines(
        header_lines("Delay line increments over the codes", header, netlist, files),
        "Vdd vdd 0 {vdd}",
        "xbias vdd 0 nbias bias", "",
        "* 8 GHz CML source, a quarter-scale la_stage as in the clock receiver, rising at 27.5 ps + k*125 ps",
        "Vsrc_p src0_p 0 pulse({vdd-0.3} {vdd} 20p 15p 15p 47.5p 125p)",
        "Vsrc_n src0_n 0 pulse({vdd} {vdd-0.3} 20p 15p 15p 47.5p 125p)",
        "Rsrc_p src0_p src_p 50", "Rsrc_n src0_n src_n 50",
        "xsource src_p src_n in_p in_n vdd 0 nbias la_stage size=3 scale=0.25",
        *code_sources("code", 4, changes), "",
        "xdelay in_p in_n out_p out_n code3 code2 code1 code0 vdd 0 nbias delay_line",
        "xconvert out_p out_n ck ckb vdd vdd vdd 0 nbias cml_to_cmos",
        "xbuffer ck ckb clk clkb vdd 0 clock_buffer",
        "xsampler_even in_p in_n clk q_even qb_even vdd 0 strongarm",
        "xsampler_odd in_p in_n clkb q_odd qb_odd vdd 0 strongarm",
        *wires("in_p", "in_n", "out_p", "out_n", "ck", "ckb", "clk", "clkb", "code0", "code1", "code2", "code3"),
        "",
        control(f"tran 0.5p {stop * 1e12:.1f}p 0 1p", "linearize",
                "wrdata codes v(in_p) v(in_n) v(out_p) v(out_n) v(clk)"),
    )


def sampler(header, netlist, files, steps, name):
    """StrongARM with its input stepping from low to high at each given instant about the second clk edge.

    Each run ends at 275 ps, before the third edge (source at 277.5 ps), because at ss with doubled wire
    loads the latch's q reached its full level only about 90 ps after the second edge.
    """
    body = [
        "let steps = vector(%d)" % len(steps),
        *(f"let steps[{k}] = {value:.6e}" for k, value in enumerate(steps)),
        "let k = 0",
        f"while k < {len(steps)}",
        "  let now = steps[k]",
        "  alterparam step_at = $&now",
        "  reset",
        "  tran 0.25p 275p 0 0.5p",
        "  linearize",
        f"  wrdata {name}_$&k v(in_p) v(in_n) v(clk) v(q) v(qb)",
        "  let k = k + 1",
        "end",
    ]
    return lines(
        header_lines("StrongARM sampling instant", header, netlist, files),
        "Vdd vdd 0 {vdd}", "",
        "* clocks through the sampler clock buffer, 50 ohm sources with 15 ps edges, rising at 27.5 and 152.5 ps",
        "Vclk clk0 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)",
        "Vclkb clkb0 0 pulse({vdd} 0 20p 15p 15p 47.5p 125p)",
        "Rclk clk0 clk_in 50", "Rclkb clkb0 clkb_in 50",
        "xbuffer clk_in clkb_in clk clkb vdd 0 clock_buffer", "",
        "* input steps from -0.3 V to +0.3 V differential with a 10 ps edge, centred on step_at",
        ".param step_at=187.5p",
        "Vin_p src_p 0 PWL(0 {vdd-0.3} {step_at-5p} {vdd-0.3} {step_at+5p} {vdd})",
        "Vin_n src_n 0 PWL(0 {vdd} {step_at-5p} {vdd} {step_at+5p} {vdd-0.3})",
        "* 500 ohm, the last la_stage's output resistance",
        "Rin_p src_p in_p {500*res_scale}", "Rin_n src_n in_n {500*res_scale}", "",
        "xsampler in_p in_n clk q qb vdd 0 strongarm",
        "xsampler_odd in_p in_n clkb q_odd qb_odd vdd 0 strongarm",
        "Cload_q q 0 {1.5f*cap_scale}", "Cload_qb qb 0 {1.5f*cap_scale}",
        *wires("in_p", "in_n", "clk", "clkb"), "",
        control(*body),
    )


def ladder(header, netlist, files):
    """Reference ladder at each code, by operating point, loaded by the input stage."""
    body = ["op", "let supply = v(vdd)", "set high = \"$&supply\""]
    for code in range(16):
        for bit in range(4):
            body.append(f"alter vcode{bit} dc = {'$high' if code >> bit & 1 else '0'}")
        body += ["op", "let level = v(vref)", f"echo \"ref_code_{code} = $&level\""]
    return lines(
        header_lines("Reference ladder levels", header, netlist, files),
        "Vsupply vdd 0 {vdd}",
        "xbias vdd 0 nbias bias",
        *(f"Vcode{bit} code{bit}_source 0 0" for bit in range(4)),
        *(f"Rcode{bit} code{bit}_source code{bit} 1k" for bit in range(4)),
        "xladder code3 code2 code1 code0 vref vdd 0 reference_ladder",
        "* input stage as the load, pad at its mid-level",
        "Vline line 0 {5*vdd/7}", "Rline line pad 50",
        "xpad pad vdd 0 rx_pad",
        "Rcorr_top_p vdd corr_p 50k", "Rcorr_bottom_p corr_p 0 90k",
        "Rcorr_top_n vdd corr_n 50k", "Rcorr_bottom_n corr_n 0 90k",
        "xinput pad vref corr_p corr_n s1_p s1_n vdd 0 nbias input_stage",
        *wires("vref", "pad", "s1_p", "s1_n", "code0", "code1", "code2", "code3"), "",
        control(*body),
    )


def chain(pad, supply="vdd", comparators=False, corr_p="{9/14*vdd+corr_diff/2}", corr_n="{9/14*vdd-corr_diff/2}"):
    """Input stage on pad, three la_stages and a detector at every tap, with the comparators if asked.

    The comparators are left out of the DC and AC runs, because their latches give ngspice several
    DC solutions, and they load the peak nodes only with their gates. The correction inputs are
    driven through 10 kohm, at the integrator's common mode plus or less half of corr_diff unless
    other levels are given.
    """
    return [
        f"xbias {supply} 0 nbias bias",
        "* A divider at the ladder's code-8 level (6/7 vdd + 2 mV) stands in for the ladder, whose 160",
        "* static devices would add a third to the run and do not move the chain.",
        f"Rref_top {supply} vref {{84*res_scale}}", "Rref_bottom vref 0 {516*res_scale}", "",
        ".param corr_diff=0",
        f"Vcorr_p corr_source_p 0 {corr_p}", f"Vcorr_n corr_source_n 0 {corr_n}",
        "Rcorr_p corr_source_p corr_p 10k", "Rcorr_n corr_source_n corr_n 10k", "",
        f"xinput {pad} vref corr_p corr_n s1_p s1_n {supply} 0 nbias input_stage",
        f"xla1 s1_p s1_n s2_p s2_n {supply} 0 nbias la_stage size=1",
        f"xla2 s2_p s2_n s3_p s3_n {supply} 0 nbias la_stage size=2",
        f"xla3 s3_p s3_n s4_p s4_n {supply} 0 nbias la_stage size=3",
        *(f"xpeak{k} s{k}_p s{k}_n pk{k}_p pk{k}_n mean{k} ref{k} {supply} 0 nbias peak_detector size={k}"
          for k in range(1, 5)),
        *(f"xsat{k} mean{k} ref{k} sat{k} {supply} 0 nbias sat_comparator" for k in range(1, 5) if comparators),
        *(wires(*(f"sat{k}" for k in range(1, 5))) if comparators else []), "",
        *wires(pad, "vref", "nbias", "corr_p", "corr_n",
               *(f"{name}{k}{side}" for k in range(1, 5) for name, side in
                 (("s", "_p"), ("s", "_n"), ("pk", "_p"), ("pk", "_n"), ("mean", ""), ("ref", "")))),
    ]


def driven_pad(source_line):
    """The pad behind a 50 ohm source, terminated by its rx_pad."""
    return ["* pad through 50 ohm", source_line, "Rsource source pad {50*res_scale}", "xpad pad vdd 0 rx_pad", ""]


CHAIN_VECTORS = ("v(pad) v(vref) " + " ".join(f"v(s{k}_p) v(s{k}_n)" for k in range(1, 5)) + " "
                 + " ".join(f"v(pk{k}_p) v(pk{k}_n) v(mean{k}) v(ref{k})" for k in range(1, 5)))


def amplifier_dc(header, netlist, files):
    """DC sweeps of the chain: a coarse one over +-460 mV at the pad and fine ones about the crossing,
    with the correction at zero and at plus and less CORRECTION_STEP."""
    body = [
        "op",
        "* the pad sits halfway between the source and vdd; the bounds are kept as text across plots",
        "let bound = 2 * (v(vref) - 0.46) - v(vdd)",
        "set coarse_low = \"$&bound\"",
        "let bound = 2 * (v(vref) + 0.46) - v(vdd)",
        "set coarse_high = \"$&bound\"",
        "let bound = 2 * (v(vref) - 0.02) - v(vdd)",
        "set fine_low = \"$&bound\"",
        "let bound = 2 * (v(vref) + 0.02) - v(vdd)",
        "set fine_high = \"$&bound\"",
        "dc Vsource $coarse_low $coarse_high 4m",
        f"wrdata coarse {CHAIN_VECTORS}",
    ]
    for name, diff in (("fine", 0.0), ("plus", CORRECTION_STEP), ("minus", -CORRECTION_STEP)):
        body += [f"alterparam corr_diff = {diff}", "reset", "dc Vsource $fine_low $fine_high 0.2m",
                 f"wrdata {name} {CHAIN_VECTORS}"]
    return lines(
        header_lines("Amplifier chain DC transfer", header, netlist, files),
        "Vsupply vdd 0 {vdd}",
        driven_pad("Vsource source 0 {vdd}"),
        chain("pad"),
        "* samplers precharged, both clocks held low",
        "Rclk clk 0 1k", "Rclkb clkb 0 1k",
        samplers("s4_p", "s4_n", "vdd"), *wires("clk", "clkb"), "",
        control(*body),
    )


def amplifier_ac(header, netlist, files, source_level):
    """AC response of the chain at its crossing."""
    return lines(
        header_lines("Amplifier chain AC response", header, netlist, files),
        "Vsupply vdd 0 {vdd}",
        driven_pad(f"Vsource source 0 dc {source_level:.6f} ac 1"),
        chain("pad"),
        "* samplers precharged, both clocks held low",
        "Rclk clk 0 1k", "Rclkb clkb 0 1k",
        samplers("s4_p", "s4_n", "vdd"), *wires("clk", "clkb"), "",
        control(
            "op",
            "ac dec 20 100meg 1t",
            "let input = v(pad) - v(vref)",
            "let m1 = mag((v(s1_p) - v(s1_n)) / input)",
            *(f"let m{k + 1} = mag((v(s{k + 1}_p) - v(s{k + 1}_n)) / (v(s{k}_p) - v(s{k}_n)))" for k in range(1, 4)),
            "wrdata ac m1 m2 m3 m4",
        ),
    )


def detector_bits():
    """PRBS7 bits of the detector run, whose last DETECTOR_WINDOW bits hold as many ones as zeros."""
    for seed in range(1, 128):
        bits = prbs(7, DETECTOR_DATA, seed=seed)
        if sum(bits[-DETECTOR_WINDOW:]) * 2 == DETECTOR_WINDOW and bits[-1] == 1:
            return bits
    raise ValueError("no balanced PRBS7 window")


def detector(header, netlist, files, mid_level):
    """The chain with the pad at its mid-level, then PRBS7 at the nominal swing about it and about it
    plus DETECTOR_SHIFT, then a held one. mid_level is the pad level of the DC crossing."""
    # EMF levels that put the pad 100 mV either side of the mid-level
    emf = detector_levels(detector_pattern(), 2 * mid_level, 0.2, 2 * DETECTOR_SHIFT)
    points = [(time, f"{volts:.6f}-vdd") for time, volts in emf]
    stop = START + len(detector_pattern()) * UI
    holds = " ".join(f"v(xpeak{k}.{node})" for k in range(1, 5) for node in ("high_p", "high_n", "low_p", "low_n"))
    return lines(
        header_lines("Detectors under data and held", header, netlist, files),
        "Vsupply vdd 0 {vdd}",
        driven_pad(pwl_card("Vsource", "source", "0", points)),
        chain("pad", comparators=True),
        sampler_clocks("vdd"), samplers("s4_p", "s4_n", "vdd"), "",
        control(f"tran 0.5p {stop * 1e12:.1f}p 0 1p", "linearize",
                f"wrdata detector {CHAIN_VECTORS} {holds}"),
    )


def detector_levels(bits, mid, swing, shift):
    """PWL corners of an NRZ wave: idle (None) at mid, data at mid +- swing, shifted by shift where asked."""
    def level(bit, shifted):
        offset = 0.0 if bit is None else (swing if bit else -swing)
        return mid + offset + (shift if shifted else 0.0)

    points = [(0.0, level(*bits[0]))]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            boundary = START + n * UI
            points += [(boundary - EDGE / 2, level(*bits[n - 1])), (boundary + EDGE / 2, level(*bits[n]))]
    return points


def detector_pattern():
    data = detector_bits()
    return [(None, False)] * DETECTOR_IDLE + [(bit, False) for bit in data] + [(bit, True) for bit in data] + \
        [(1, True)] * DETECTOR_HOLD


def detector_cells(header, netlist, files, common_modes, gains, tap_swing=0.1, tap_shift=0.01):
    """The detectors of taps 2 to 4, each behind its own la_stage driven at a swing that leaves the tap
    unsaturated (tap_swing either side), then shifted by tap_shift, then held at a one.

    common_modes and gains are each driving stage's input common mode and gain. Each tap is loaded by
    its next stage, the samplers (clocks held low) at tap 4.
    """
    bits = detector_pattern()
    body = ["Vsupply vdd 0 {vdd}", "xbias vdd 0 nbias bias", ""]
    for k in (2, 3, 4):
        common, gain = common_modes[k - 2], gains[k - 2]
        half = [(time, volts / 2) for time, volts in detector_levels(bits, 0.0, tap_swing / gain, tap_shift / gain)]
        body += [
            f"* tap {k}, driven through 500 ohm like an la_stage output",
            pwl_card(f"Vin{k}_p", f"in{k}_source_p", "0", [(time, common + volts) for time, volts in half]),
            pwl_card(f"Vin{k}_n", f"in{k}_source_n", "0", [(time, common - volts) for time, volts in half]),
            f"Rin{k}_p in{k}_source_p in{k}_p {{500*res_scale}}", f"Rin{k}_n in{k}_source_n in{k}_n {{500*res_scale}}",
            f"xdrive{k} in{k}_p in{k}_n s{k}_p s{k}_n vdd 0 nbias la_stage size={k - 1}",
            f"xpeak{k} s{k}_p s{k}_n pk{k}_p pk{k}_n mean{k} ref{k} vdd 0 nbias peak_detector size={k}",
            f"xsat{k} mean{k} ref{k} sat{k} vdd 0 nbias sat_comparator",
            *(wires(f"in{k}_p", f"in{k}_n", f"s{k}_p", f"s{k}_n", f"pk{k}_p", f"pk{k}_n", f"mean{k}", f"ref{k}",
                    f"sat{k}")),
        ]
        if k < 4:
            body += [f"xnext{k} s{k}_p s{k}_n next{k}_p next{k}_n vdd 0 nbias la_stage size={k}",
                     *wires(f"next{k}_p", f"next{k}_n")]
        else:
            body += ["Rclk clk 0 1k", "Rclkb clkb 0 1k", *samplers("s4_p", "s4_n", "vdd"), *wires("clk", "clkb")]
        body.append("")
    stop = START + len(bits) * UI
    vectors = " ".join(f"v(s{k}_p) v(s{k}_n) v(pk{k}_p) v(pk{k}_n) v(ref{k}) " + " ".join(
        f"v(xpeak{k}.{node})" for node in ("high_p", "high_n", "low_p", "low_n")) for k in (2, 3, 4))
    return lines(
        header_lines("Detectors of taps 2 to 4, unsaturated", header, netlist, files),
        body,
        control(f"tran 0.5p {stop * 1e12:.1f}p 0 1p", "linearize", f"wrdata cells {vectors}"),
    )


def integrator(header, netlist, files, input_level, full=True):
    """Integrator (all eight cells) driven at a detector's output level through 250 kohm, the data input
    stage's correction pair as its load: AC gain, and with full, the AC gain with 1 pF more on each
    output, the output at DC with a large input either way, and the held drift."""
    analyses = [
        "op",
        "let cm = (v(corr_p) + v(corr_n)) / 2",
        "echo \"corr_cm = $&cm\"",
        "ac dec 20 100k 1g",
        "let gain = (v(corr_p) - v(corr_n)) / (v(int_p) - v(int_n))",
        "let gain_im = imag(gain)",
        "wrdata ac_plain gain_im",
    ]
    if full:
        analyses += [
            "alterparam extra = 1p",
            "reset",
            "ac dec 20 100k 1g",
            "let gain = (v(corr_p) - v(corr_n)) / (v(int_p) - v(int_n))",
            "let gain_im = imag(gain)",
            "wrdata ac_extra gain_im",
            "alterparam extra = 0",
            "alterparam input_diff = 0.1",
            "reset",
            "op",
            "let diff = v(corr_p) - v(corr_n)",
            "echo \"corr_high = $&diff\"",
            "alterparam input_diff = -0.1",
            "reset",
            "op",
            "let diff = v(corr_p) - v(corr_n)",
            "echo \"corr_low = $&diff\"",
            "* held: every cell disabled, outputs preset 20 mV apart",
            "* The off stacks' inner nodes relax for hundreds of ns, so the drift is read after 0.4 us.",
            "alterparam input_diff = 0",
            "alterparam held = 1",
            "reset",
            f"tran 1n {HELD_STOP * 1e9:.0f}n 0 2n",
            "linearize",
            "wrdata held v(corr_p) v(corr_n)",
        ]
    return lines(
        header_lines("Offset integrator", header, netlist, files),
        "Vsupply vdd 0 {vdd}",
        "xbias vdd 0 nbias bias", "",
        "* inputs at the detectors' level through their summing resistance",
        ".param input_diff=0 extra=0",
        f"Vint_p int_source_p 0 dc {{{input_level:.6f}+input_diff/2}} ac 0.5",
        f"Vint_n int_source_n 0 dc {{{input_level:.6f}-input_diff/2}} ac -0.5",
        "Rint_p int_source_p int_p {250k*res_scale}", "Rint_n int_source_n int_n {250k*res_scale}", "",
        "* enables and clear through 1 kohm, the enables falling at 0.1 ns in the held run",
        ".param held=0",
        "Venable enable_source 0 PWL(0 {vdd} 100p {vdd} 120p {vdd*(1-held)})",
        *(f"Ren_{group} enable_source en_{group} 1k" for group in "abcd"),
        "Rclear clear 0 1k",
        "xintegrator int_p int_n corr_p corr_n en_a en_b en_c en_d clear vdd 0 nbias integrator", "",
        "* next stage, the data input stage with its pad at the mid-level",
        "Vline line 0 {5*vdd/7}", "Rline line pad 50", "xpad pad vdd 0 rx_pad",
        "Rref_top vdd vref {90*res_scale}", "Rref_bottom vref 0 {610*res_scale}",
        "xinput pad vref corr_p corr_n s1_p s1_n vdd 0 nbias input_stage",
        "Cextra_p corr_p 0 {extra}", "Cextra_n corr_n 0 {extra}",
        *wires("int_p", "int_n", "corr_p", "corr_n", "en_a", "en_b", "en_c", "en_d", "clear", "pad", "vref",
               "s1_p", "s1_n", "nbias"), "",
        ".ic v(corr_p)={9/14*vdd+0.01} v(corr_n)={9/14*vdd-0.01}",
        "* The operating point starts from the same levels, because at ff with the detectors' level under",
        "* data on tap 2 (0.51 V) it found no solution from ngspice's own start.",
        ".nodeset v(corr_p)={9/14*vdd+0.01} v(corr_n)={9/14*vdd-0.01}",
        "* With the 32-fin stacks no operating point was found at ff without a shunt. 1 Tohm at every",
        "* node leaks 0.02 pA across the held outputs 20 mV apart, against the held run's drift.",
        ".options rshunt=1e12",
        control(*analyses),
    )


def offset_loop(header, netlist, files, bench=OFFSET_LOOP):
    """The offset_loop bench's closed loop on tap 1 and its measures, with this run's includes.

    The bench's title and its include of the integrator are replaced by the corner's header, the cell
    netlist and the parents, so both runs simulate the same text.
    """
    text = Path(bench).read_text()
    own = re.findall(r"(?im)^\s*\.include\s+\S*hierarchy/integrator\.sp\s*$", text)
    if len(own) != 1 or not text.startswith("*"):
        raise ValueError(f"{bench}: expected a title line and one include of hierarchy/integrator.sp")
    body = text.split("\n", 1)[1].replace(own[0], "")
    return lines(header_lines("Offset loop on tap 1, from the offset_loop bench", header, netlist, files), body)


def activity(header, netlist, files):
    """activity_hold on two samplers' decisions, enabled at bit 1: PRBS7, an idle at one, PRBS7 again.

    The samplers' clocks and data come from sources through their resistance, and tap_mux loads run_hold.
    """
    bits, marks = activity_runs.characterisation_pattern()
    stop = activity_runs.bit_start(len(bits))
    return lines(
        header_lines("Activity hold latency and release", header, netlist, files),
        activity_runs.circuit(bits, 1), "",
        control(f"tran 0.5p {stop * 1e12:.1f}p 0 1p", "linearize", "wrdata activity v(q_even) v(q_odd) v(run_hold)"),
    )
