# ----------------------------------------------------------------------------
# loop.py  Closed-loop decks, transistor and behavioural, and readings
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np

from . import measure
from . import oscillator as osc
from .spice import ROOT, SimulationError, read_table

REFERENCE = 125e6
PERIOD = 1 / REFERENCE
EDGE = 50e-12
FRAC = 713032                       # round(0.68 * 2**20)
INT_PART = 23
N_MEAN = INT_PART + FRAC / 2**20    # 23.68, 2.96 GHz
TARGET = N_MEAN * REFERENCE
TRIM = 8                            # pump at 200 uA, centre of the table
RELEASE_EDGE = 2                    # reference edge paired first after release
RELEASE_LEAD = 2.5e-9               # release this long before that edge
EARLIEST_DELAY = 1e-9               # first reference edge no earlier than this
CHECK_CYCLES = 10                   # transistor run started in lock
LONG_CYCLES = 40                    # transistor run started off lock
SETTLE_CYCLES = 440
DIVIDER_LATENCY = 0                 # a word counts in the interval its edge starts
DEAD_BAND = 0.1e-9                  # phase errors too small to judge a pulse's sign
PFD_RESET = 0.5e-9                  # PFD reset pulse with margin
TOP = ROOT / "cells" / "top.sp"
METERED = "top_metered"
BLOCK_SUM_TOLERANCE = 1e-3          # blocks against the total, relative

VVP = "loop_logic_cosim.vvp"
RTL = [ROOT / "rtl" / "mash111.sv", ROOT / "rtl" / "cosim" / "loop_logic_cosim.sv"]


def compile_logic(folder):
    """Build the modulator harness for d_cosim in the run folder."""
    import subprocess
    command = ["iverilog", "-g2012", "-o", str(folder / VVP),
               f"-Ploop_logic_cosim.FRAC={FRAC}",
               f"-Ploop_logic_cosim.INT_PART={INT_PART}"] + [str(path) for path in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog: " + result.stderr.strip())


@dataclass
class Start:
    """Where a run begins: reference delay and release time."""
    delay: float

    @property
    def pair_edge(self):
        return self.delay + RELEASE_EDGE * PERIOD

    @property
    def release(self):
        return self.pair_edge - RELEASE_LEAD

    @property
    def reset(self):
        """Modulator reset ends after the second falling reference edge.
        The reset is taken on a falling clock edge while reset_n is low, and
        the buffered reference is clean only from its first rising edge."""
        return self.delay + 1.5 * PERIOD + 1e-9


# ----------------------------------------------------------------------------
# Shared stimulus and logic
# ----------------------------------------------------------------------------

def stimulus(start, released=True):
    """Reference through 50 ohm, preset held at mid until release, modulator
    reset, all from real sources into kit cells on the logic supply."""
    width = PERIOD / 2 - EDGE
    release = start.release if released else 1.0
    return f"""vlogic vdd_logic 0 dc {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {start.delay} {EDGE} {EDGE} {width} {PERIOD})
rref ref_source ref_in 50
vpreset preset_source 0 pwl(0 {{vdd}} {release} {{vdd}} {release + EDGE} 0)
rpreset preset_source preset_pin 1k
xpresetbuf preset1 preset_pin vdd_logic 0 sg13g2_buf_1
vreset reset_source 0 pwl(0 0 {start.reset} 0 {start.reset + EDGE} {{vdd}})
rreset reset_source reset_pin 1k
xresetbuf reset_n reset_pin vdd_logic 0 sg13g2_buf_1
abridge_in [ref_clock reset_n] [ref_digital reset_digital] bridge_in
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
alogic [ref_digital reset_digital] [word4 word3 word2 word1 word0] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["{VVP}"] delay=200p
"""


def rail(level):
    return "vdd_logic" if level else "0"


def trim_pins():
    """Static register bits sit on the logic rails for the whole run."""
    return " ".join(rail((TRIM >> bit) & 1) for bit in range(4))


def band_pins(code):
    return " ".join(rail(level) for level in osc.thermometer(code))


def preload_line(prefix, voltage):
    """C1 and the tuning node start at the lock voltage while the preset
    still holds vctrl at mid, so that the release is a phase step with
    little frequency step in it."""
    if voltage is None:
        return ""
    return (f".ic v({prefix}xfilter.c1_top)={voltage:.4f} "
            f"v({prefix}vtune)={voltage:.4f}")


# ----------------------------------------------------------------------------
# Top with a supply port a block
# ----------------------------------------------------------------------------

def spice_statements(lines):
    """Indices of the physical lines of each statement, comments and blank
    lines left out. A continuation line joins the statement before it."""
    grouped = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not grouped:
                raise ValueError(f"line {index + 1}: continuation without a statement")
            grouped[-1].append(index)
        else:
            grouped.append([index])
    return grouped


def statement_words(lines, indices):
    """(line index, start, end, text) of each word of a statement, inline
    comments and the continuation mark left out."""
    found = []
    for index in indices:
        line = lines[index]
        comment = re.search(r"(^|\s)[$;]", line)
        code = line[:comment.start()] if comment else line
        begin = code.index("+") + 1 if code.lstrip().startswith("+") else 0
        for match in re.finditer(r"\S+", code[begin:]):
            found.append((index, begin + match.start(), begin + match.end(), match.group()))
    return found


def before_parameters(words):
    """Words of an instance before its parameters."""
    for position, word in enumerate(words):
        text = word[3]
        if "=" in text or text.lower() == "params:":
            return words[:position - 1] if text.startswith("=") else words[:position]
    return words


def meter_supplies(text, name="top", supply="vdd", renamed=METERED):
    """The netlist `text` with subcircuit `name` renamed and the `supply`
    pin of each of its X instances moved to a net of its own, brought out
    as an extra port after the others. Returns the netlist and a dict from
    each instance's subcircuit to its net, in netlist order.

    Raises ValueError when `name` is missing or defined twice, has no
    `supply` port or no instance on it, lacks .ends, holds a nested
    .subckt, or when an instance is garbled, a subcircuit sits on the
    supply twice, or a new net is already in use."""
    lines = text.splitlines()
    grouped = spice_statements(lines)
    words = [statement_words(lines, indices) for indices in grouped]
    for indices, statement in zip(grouped, words):
        if not statement:
            raise ValueError(f"line {indices[0] + 1}: empty continuation")

    def keyword(statement):
        return statement[0][3].lower()

    headers = [k for k, statement in enumerate(words)
               if keyword(statement) == ".subckt" and len(statement) > 1
               and statement[1][3].lower() == name.lower()]
    if not headers:
        raise ValueError(f"no .subckt {name}")
    if len(headers) > 1:
        raise ValueError(f".subckt {name} is defined {len(headers)} times")
    first = headers[0]
    end = next((k for k in range(first + 1, len(words))
                if keyword(words[k]) in (".ends", ".subckt")), None)
    if end is None:
        raise ValueError(f".subckt {name} has no .ends")
    if keyword(words[end]) == ".subckt":
        raise ValueError(f".subckt {name} holds a nested .subckt")

    header = before_parameters(words[first])
    ports = [word[3].lower() for word in header[2:]]
    if supply.lower() not in ports:
        raise ValueError(f".subckt {name} has no {supply} port")
    used = set(ports)
    for statement in words[first + 1:end]:
        used.update(word[3].lower() for word in statement[1:])

    edits = []
    supplies = {}
    for statement in words[first + 1:end]:
        if not keyword(statement).startswith("x"):
            continue
        instance = before_parameters(statement)
        if len(instance) < 3:
            raise ValueError(f"{statement[0][3]}: an instance needs nodes and a subcircuit")
        cell = instance[-1][3]
        pins = [word for word in instance[1:-1] if word[3].lower() == supply.lower()]
        if not pins:
            continue
        net = f"{supply}_{cell}"
        if cell in supplies:
            raise ValueError(f"{cell} sits on {supply} twice")
        if net.lower() in used:
            raise ValueError(f"{statement[0][3]}: net {net} is already in use")
        supplies[cell] = net
        edits += [(word[0], word[1], word[2], net) for word in pins]
    if not supplies:
        raise ValueError(f"no instance of {name} sits on {supply}")

    title = words[first][1]
    edits.append((title[0], title[1], title[2], renamed))
    closing = words[end]
    if len(closing) > 1 and closing[1][3].lower() == name.lower():
        edits.append((closing[1][0], closing[1][1], closing[1][2], renamed))
    for index, start, stop, replacement in sorted(edits, reverse=True):
        lines[index] = lines[index][:start] + replacement + lines[index][stop:]
    lines.insert(grouped[first][-1] + 1, "+ " + " ".join(supplies.values()))
    return "\n".join(lines) + "\n", supplies


def metered_top():
    return meter_supplies(TOP.read_text())


def block_names():
    return list(metered_top()[1])


def check_block_sum(total, blocks, tolerance=BLOCK_SUM_TOLERANCE):
    """Sum of the blocks' powers (dict of name to W), which must meet the
    total within `tolerance` of it. Raises SimulationError when it misses,
    and for no blocks, values that are not finite or a total that is not
    positive."""
    values = np.array(list(blocks.values()), dtype=float)
    if not len(values):
        raise SimulationError("no block to sum")
    if not (np.all(np.isfinite(values)) and np.isfinite(total)):
        raise SimulationError("block or total power is not finite")
    if not total > 0:
        raise SimulationError(f"total power {total:.4g} W is not positive")
    summed = float(np.sum(values))
    if abs(summed - total) > tolerance * total:
        raise SimulationError(f"blocks sum to {summed * 1e3:.4f} mW against a total of "
                              f"{total * 1e3:.4f} mW")
    return summed


# ----------------------------------------------------------------------------
# Transistor loop
# ----------------------------------------------------------------------------

def transistor_deck(corner, code, start, stop, name, released=True, preload=None):
    """The whole synthesizer on transistors, coil model aside. Each block
    takes its supply from vdd through a 0 V source of its own, which
    name.blocks records in the order of block_names()."""
    # The metered top keeps its vdd port, so a device that sits on vdd in
    # top itself draws outside the meters and shows as a miss in the sum.
    top, supplies = metered_top()
    meters = "\n".join(f"vsupply_{cell} vdd {net} dc 0" for cell, net in supplies.items())
    currents = " ".join(f"i(vsupply_{cell})" for cell in supplies)
    return f"""dietapline closed loop on transistors
{corner.includes()}
.include {ROOT}/cells/divider.sp
{top}
vsupply vdd 0 dc {{vdd}}
{meters}
{stimulus(start, released)}
abridge_out [word4 word3 word2 word1 word0] [drive4 drive3 drive2 drive1 drive0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} t_rise=30p t_fall=30p
rdrive4 drive4 pin4 1k
rdrive3 drive3 pin3 1k
rdrive2 drive2 pin2 1k
rdrive1 drive1 pin1 1k
rdrive0 drive0 pin0 1k
xbuf4 modulus4 pin4 vdd_logic 0 sg13g2_buf_1
xbuf3 modulus3 pin3 vdd_logic 0 sg13g2_buf_1
xbuf2 modulus2 pin2 vdd_logic 0 sg13g2_buf_1
xbuf1 modulus1 pin1 vdd_logic 0 sg13g2_buf_1
xbuf0 modulus0 pin0 vdd_logic 0 sg13g2_buf_1
xdut ref_in lo_p lo_n ref_clock feedback up down
+ modulus0 modulus1 modulus2 modulus3 modulus4 {band_pins(code)}
+ {trim_pins()} 0 preset1 vdd_logic vdd 0
+ state0 state1 state2 state3 below above
+ {" ".join(supplies.values())} {METERED}
clo_p lo_p 0 50f
clo_n lo_n 0 50f
xloadstate0 logic_state0 state0 vdd_logic 0 sg13g2_buf_1
xloadstate1 logic_state1 state1 vdd_logic 0 sg13g2_buf_1
xloadstate2 logic_state2 state2 vdd_logic 0 sg13g2_buf_1
xloadstate3 logic_state3 state3 vdd_logic 0 sg13g2_buf_1
xloadbelow logic_below below vdd_logic 0 sg13g2_buf_1
xloadabove logic_above above vdd_logic 0 sg13g2_buf_1
xlogicclock logic_clock ref_clock vdd_logic 0 sg13g2_buf_1
xlogicfeedback logic_feedback feedback vdd_logic 0 sg13g2_buf_1
.ic v(xdut.open_p)=0.02 v(xdut.open_n)=-0.02 v(up)=0 v(down)=0
{preload_line("xdut.", preload)}
* rshunt puts 10 Gohm on every node: the dynamic divider has no DC state
* of its own, and without it the operating point does not converge.
* KLU matches the default solver within 0.1 ps on this deck and is faster.
.options klu method=trap rshunt=1e10
.control
tran 4p {stop} 0 6p
let tank = v(xdut.open_p) - v(xdut.open_n)
let supply = -i(vsupply)
wrdata {name}.edges v(ref_clock) v(feedback)
wrdata {name}.word v(modulus0) v(modulus1) v(modulus2) v(modulus3) v(modulus4)
wrdata {name}.tank tank
wrdata {name}.pump v(up) v(down)
wrdata {name}.state v(xdut.vtune) supply v(xdut.vctrl) v(xdut.xfilter.c1_top)
wrdata {name}.blocks {currents}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Behavioural settling run
# ----------------------------------------------------------------------------

def settling_deck(corner, fit, start, stop, name, vtune_load, released=True, preload=None,
                  phase=-0.25):
    """Transistor bias, reference buffer, PFD, pump and filter around an
    oscillator and divider in the phase domain. fit holds the band's
    frequency polynomial in the tuning voltage about 0.575 V (Hz, highest
    power first), phase the divider's phase at time 0 in reference cycles
    (the feedback rises where it and the reference's phase add to a whole
    number)."""
    # Horner form: ngspice's pwr() keeps the sign of its base.
    terms = f"({fit[0]:.9e})"
    for coefficient in fit[1:]:
        terms = f"({terms})*(v(vtune)-{osc.CONTROL_MID}) + ({coefficient:.9e})"
    return f"""dietapline settling run, behavioural oscillator and divider
{corner.includes()}
vsupply vdd 0 dc {{vdd}}
{stimulus(start, released)}
{osc.bias_block("vdd_logic", ("ibias_vco", "ibias_cml", "ibias_div", "ibias_out"))}
xref ref_in ref_clock vdd 0 ref_buffer
xpfd ref_clock feedback up down vdd 0 pfd
{osc.pump_instance(trim_pins(), "0", "preset1")}
xfilter vctrl vtune 0 loop_filter
cvaractor vtune 0 {vtune_load:.4e}
cw_vtune vtune 0 20f
cw_feedback feedback 0 6f
xlogicclock logic_clock ref_clock vdd_logic 0 sg13g2_buf_1
* divider phase against the reference, in reference cycles. Until the
* modulator's first word the flops hold 0, which counts as the reset word:
* divided by 16 instead, the feedback would run ahead of the reference and
* leave the PFD one edge out of step at release.
bdivider 0 divphase i = {{1e-9*(({terms})/(v(modulus) > 15.5 ? v(modulus) : {INT_PART}) - {REFERENCE:.9e})}}
cdivider divphase 0 1e-9
bfeedback feedback_drive 0 v = {{0.5*vdd*(1 + tanh(40*sin(6.283185307*({REFERENCE:.9e}*time + v(divphase)))))}}
rfeedback feedback_drive feedback 1k
* retiming of the modulus word on the feedback rising edge
abridge_fb [feedback] [feedback_digital] bridge_in
{retime_lines()}
abridge_word [held4 held3 held2 held1 held0] [bit4 bit3 bit2 bit1 bit0] bridge_word
.model bridge_word dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
bmodulus modulus 0 v = {{16*v(bit4) + 8*v(bit3) + 4*v(bit2) + 2*v(bit1) + v(bit0)}}
.ic v(up)=0 v(down)=0 v(divphase)={phase:.6f}
{preload_line("", preload)}
.options klu method=trap rshunt=1e10
.control
tran 10p {stop} 0 100p
wrdata {name}.edges v(ref_clock) v(feedback)
wrdata {name}.word v(modulus)
wrdata {name}.pump v(up) v(down)
wrdata {name}.state v(vtune) v(vctrl) v(xfilter.c1_top)
.endc
.end
"""


def retime_lines():
    """The behavioural divider's word flops, holding the reset word. Like
    the transistor divider, a word taken at a feedback edge counts in the
    interval that this edge starts."""
    lines = []
    for bit in range(4, -1, -1):
        model = "retime_high" if (INT_PART >> bit) & 1 else "retime_low"
        lines.append(f"aretime{bit} word{bit} feedback_digital null null held{bit} null {model}")
    timing = "clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p"
    lines.append(f".model retime_high d_dff {timing} ic=1")
    lines.append(f".model retime_low d_dff {timing} ic=0")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def edges(folder, name, vdd):
    table = read_table(folder / f"{name}.edges", ["ref", "feedback"])
    ref = measure.crossings(table["time"], table["ref"], vdd / 2, rising=True, minimum=2)
    feedback = measure.crossings(table["time"], table["feedback"], vdd / 2, rising=True,
                                 minimum=2)
    return ref, feedback


def word_table(folder, name, vdd):
    """Times and values of the modulus word at the transistor divider's pins."""
    columns = [f"bit{bit}" for bit in range(5)]
    table = read_table(folder / f"{name}.word", columns)
    word = np.zeros(len(table["time"]), dtype=int)
    for bit, column in enumerate(columns):
        word += (table[column] > vdd / 2).astype(int) << bit
    return table["time"], word


def words_at(folder, name, times, vdd, behavioural=False):
    """Modulus word at the divider's input at each of `times`."""
    if behavioural:
        # The behavioural run records the flops' word, which they take
        # 30 ps after the edge.
        table = read_table(folder / f"{name}.word", ["modulus"])
        taken = np.interp(np.asarray(times) + 0.2e-9, table["time"], table["modulus"])
        return np.rint(taken).astype(int)
    columns = [f"bit{bit}" for bit in range(5)]
    table = read_table(folder / f"{name}.word", columns)
    word = np.zeros(len(times), dtype=int)
    for bit, column in enumerate(columns):
        level = np.interp(times, table["time"], table[column]) > vdd / 2
        word += level.astype(int) << bit
    return word


def paired(ref, feedback, first_ref, count=None):
    """`count` reference edges from the first compared one (all but the
    last, whose feedback edge may lie beyond the run, when count is None),
    each with its nearest feedback edge."""
    ref = ref[ref >= first_ref - 0.5e-9]
    ref = ref[:count] if count else ref[:-1]
    index = measure.pair_edges(ref, feedback)
    return ref, feedback[index]


def count_window_shift(oscillator_edges, feedback, vco_period):
    """Shift that puts each feedback edge half a period after the oscillator
    edge that launched it, whatever the divider's delay."""
    previous = np.searchsorted(oscillator_edges, feedback) - 1
    previous = previous[previous >= 0]
    lag = np.median((feedback[-len(previous):] - oscillator_edges[previous]) % vco_period)
    return lag - 0.5 * vco_period


def sample(time, values, at):
    """Each column of `values` (list of arrays on `time`) at the times `at`."""
    return np.array([np.interp(at, time, column) for column in values])


# ----------------------------------------------------------------------------
# Modulator phase
# ----------------------------------------------------------------------------

def modulator_phase(ref_time, ref_value, reset, feedback, captured, vdd, latency):
    """Words counted in each feedback interval and the integrated modulator
    phase at each feedback edge, in oscillator periods.

    The word captured at a feedback edge is the one issued at the last
    falling reference edge before it. Counting those edges from the end of
    reset gives each word's place in the modulator's sequence. A divider
    with `latency` uses the word captured `latency` edges earlier, so
    interval k (edge k to k + 1) counts word place[k] - latency, and the
    phase at edge k is S[place[k] - latency], with
    S[m] = sum over i < m of (word_i - N_MEAN) taken about its long-run mean,
    so that it does not depend on where a run begins. Raises
    SimulationError when a captured word is not the one the sequence holds.
    """
    falling = measure.crossings(ref_time, ref_value, vdd / 2, rising=False, minimum=2)
    falling = falling[falling > reset]
    place = np.searchsorted(falling, feedback)          # 0: reset word
    words, total = sequence_phase(int(place.max()) + 2)
    wrong = np.nonzero(words[place] != np.asarray(captured))[0]
    if len(wrong):
        k = int(wrong[0])
        raise SimulationError(f"feedback edge {k}: word {captured[k]} captured, "
                              f"sequence holds {words[place[k]]}")
    used = np.maximum(place - latency, 0)
    return words[used], total[used]


def sequence_phase(length):
    """The reset word and the modulator's words after it (at least 2^16),
    and the phase S[m] before word m, in oscillator periods about its mean."""
    length = max(length, 1 << 16)
    words = np.concatenate(([INT_PART], measure.mash111_sequence(FRAC, INT_PART, length - 1)))
    total = np.concatenate(([0.0], np.cumsum(words - N_MEAN)))
    return words, total - np.mean(total)


def reset_word_phase():
    """Modulator phase (s) of a feedback edge that takes the reset word,
    as the first compared edge of every run does."""
    return sequence_phase(0)[1][0] / TARGET


# ----------------------------------------------------------------------------
# Aimed start of the transistor run
# ----------------------------------------------------------------------------
# Before release the oscillator runs open loop at the preset, so its edges
# do not depend on the reference. Only the modulus words do, and they move
# with the reference delay. One short run without release gives the
# oscillator edges and the divider's lag, and the feedback edges for any
# other delay follow by counting the moduli that the shifted words select.

def divider_lag(oscillator, feedback):
    """Oscillator period at the end of a run, the divider's lag behind the
    oscillator edge that launches each feedback edge, and that edge's index.

    Raises ValueError when the lags scatter by more than a quarter period."""
    oscillator = np.asarray(oscillator, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(oscillator) < 12 or len(feedback) < 2:
        raise ValueError("12 oscillator edges and 2 feedback edges are needed")
    period = np.median(np.diff(oscillator[-12:]))
    feedback = feedback[feedback > oscillator[0] + period]
    if len(feedback) < 2:
        raise ValueError("fewer than 2 feedback edges after the first oscillator edge")
    before = np.searchsorted(oscillator, feedback) - 1
    angle = 2 * np.pi * (feedback - oscillator[before]) / period
    lag = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * period / (2 * np.pi)
    index = np.array([int(np.argmin(np.abs(oscillator + lag - edge))) for edge in feedback])
    spread = np.abs(oscillator[index] + lag - feedback)
    if np.max(spread) > period / 4:
        raise ValueError(f"divider lag scatters by {np.max(spread) * 1e12:.0f} ps")
    return period, lag, feedback, index


def predict_feedback(oscillator, period, lag, first, first_index, word_time, word,
                     shift, until):
    """Feedback edges from `first` on, up to the first one past `until`,
    with every modulus word `shift` later than in the run, and the least
    distance of a capture from a word change (a capture that close could go
    either way). Edges past the end of the run follow the last oscillator
    period, and words past its end hold their last value."""
    change = word_time[1:][np.diff(word) != 0]
    time, index, closest = first, first_index, np.inf
    predicted = [first]
    while time <= until:
        seen = time - shift
        position = np.searchsorted(word_time, seen, side="right") - 1
        value = int(word[max(position, 0)])
        if len(change):
            closest = min(closest, float(np.min(np.abs(change - seen))))
        index += 16 + (value & 15)
        if index < len(oscillator):
            time = oscillator[index] + lag
        else:
            time = oscillator[-1] + (index - len(oscillator) + 1) * period + lag
        predicted.append(time)
    return np.array(predicted), closest


def late_frequency(oscillator, window):
    """Oscillator frequency over the last `window` of a run, from whole
    periods between its rising edges.

    Raises ValueError when the edges do not increase or fewer than 12 fall
    in the window."""
    oscillator = np.asarray(oscillator, dtype=float)
    if oscillator.ndim != 1 or not np.all(np.isfinite(oscillator)):
        raise ValueError("oscillator edges must be 1-D and finite")
    if len(oscillator) < 12:
        raise ValueError("12 oscillator edges are needed")
    if np.any(np.diff(oscillator) <= 0):
        raise ValueError("oscillator edges must increase")
    late = oscillator[oscillator >= oscillator[-1] - window]
    if len(late) < 12:
        raise ValueError(f"only {len(late)} oscillator edges in the last "
                         f"{window * 1e9:.1f} ns")
    return (len(late) - 1) / (late[-1] - late[0])


def late_mean(time, value, window):
    """Time-weighted mean of `value` over the last `window` of a run.

    Raises ValueError for unequal, garbled or too short inputs."""
    time, value = measure.paired("time", time, "value", value)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if time[-1] - time[0] < window:
        raise ValueError(f"the run is shorter than {window * 1e9:.1f} ns")
    grid = np.linspace(time[-1] - window, time[-1], 4001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / window)


def preload_step(frequency, target, gain):
    """Change of the preload voltage that moves an oscillator running at
    `frequency` onto `target`, for a tuning gain in Hz/V of either sign."""
    if not (np.isfinite(frequency) and np.isfinite(gain) and gain != 0):
        raise ValueError("frequency and gain must be finite and the gain not zero")
    return (target - frequency) / gain


def detector_start(folder, name, vdd, at=0.5e-9):
    """Levels of up and down at `at`, before the first edge of a run. The
    kit flip-flops settle from the operating point into a state of their
    own, whatever the initial condition on their outputs."""
    table = read_table(folder / f"{name}.pump", ["up", "down"])
    if table["time"][-1] < at:
        raise SimulationError(f"{name}: the run ends before {at * 1e9:.1f} ns")
    return tuple(bool(np.interp(at, table["time"], table[pin]) > vdd / 2)
                 for pin in ("up", "down"))


def detector_idle(ref, feedback, before, start=(False, False), spacing=PFD_RESET):
    """True when a tri-state PFD whose up and down start at `start` and
    which sees the `ref` and `feedback` edges that come before `before` is
    idle at `before`, and no two of those edges fall within `spacing` of
    each other (the reset could swallow one). An edge that finds its own
    flop already set is lost, as in the circuit."""
    events = sorted([(time, 0) for time in ref if time < before]
                    + [(time, 1) for time in feedback if time < before])
    times = np.array([time for time, _ in events])
    if len(times) > 1 and np.min(np.diff(times)) < spacing:
        return False
    state = list(start)
    for _, which in events:
        state[which] = True
        if all(state):
            state = [False, False]
    return not any(state)


def aim_delay(oscillator, feedback, word_time, word, delay, target, reference_lag=0.0,
              detector=(False, False), setup=0.2e-9):
    """Reference delay, within two periods from EARLIEST_DELAY, whose paired
    feedback edge is predicted to lie `target` after the reference edge, for
    a run made with `delay`. reference_lag is the reference buffer's delay
    from the source edge. Only delays after which the PFD, starting from
    the up and down levels `detector`, takes that pair as one comparison are
    kept: the detector pairs edges by its own history from the start, not
    by nearness. Returns (delay, predicted error).

    Raises SimulationError when the prediction does not reproduce the run's
    own feedback edges within 20 ps, or when no delay is left."""
    try:
        period, lag, feedback, index = divider_lag(oscillator, feedback)
    except ValueError as error:
        raise SimulationError(f"aim: {error}") from error
    word_time = np.asarray(word_time, dtype=float)
    word = np.asarray(word, dtype=int)

    again, _ = predict_feedback(oscillator, period, lag, feedback[0], index[0],
                                word_time, word, 0.0, feedback[-1] - 1e-12)
    miss = np.max(np.abs(again[:len(feedback)] - feedback))
    if len(again) < len(feedback) or miss > 20e-12:
        raise SimulationError(f"aim: the divider model misses the run by {miss * 1e12:.0f} ps")

    best = None
    for candidate in np.arange(EARLIEST_DELAY, EARLIEST_DELAY + 2 * PERIOD, 2e-12):
        pair = candidate + RELEASE_EDGE * PERIOD + reference_lag
        predicted, closest = predict_feedback(oscillator, period, lag, feedback[0], index[0],
                                              word_time, word, candidate - delay,
                                              pair + PERIOD / 2)
        if closest < setup:
            continue
        nearest = predicted[np.argmin(np.abs(predicted - pair))]
        error = nearest - pair
        if best is not None and abs(error - target) >= abs(best[1] - target):
            continue
        earlier = candidate + reference_lag + PERIOD * np.arange(RELEASE_EDGE)
        if detector_idle(earlier, predicted, min(pair, nearest) - 1e-12, detector):
            best = (float(candidate), float(error))
    if best is None:
        raise SimulationError("aim: no delay gives a clean start")
    return best


# ----------------------------------------------------------------------------
# Correction sign
# ----------------------------------------------------------------------------

def filter_charge(time, voltages, capacitances, at):
    """Charge held by the filter capacitors at each of `at`: the sum of
    C_i v_i over C1, C2 and C3 (with the loads counted in them)."""
    if len(voltages) != len(capacitances):
        raise ValueError("one capacitance a node")
    levels = sample(time, voltages, at)
    return np.asarray(capacitances, dtype=float) @ levels


def correction_sign_errors(error, charge, residual, gain_sign, dead_band=DEAD_BAND):
    """Count of failed checks that a phase offset draws pump charge that
    moves the phase back.

    error[k] is the PFD's phase error at compared edge k (feedback minus
    reference, less the settled phase; positive when the feedback is late),
    charge[k] the charge the pump left in the filter over that cycle, and
    residual[k] the phase error with the modulator's phase removed.
    gain_sign is the sign of the oscillator's gain (+1 or -1). Late
    feedback means the oscillator runs slow, so the charge must raise the
    frequency: charge times gain_sign must have the sign of the error. A
    cycle whose |error| exceeds the dead band counts one error when it has
    not. One more error counts when the mean of the last three residuals
    has not moved from residual[0] toward zero.

    Raises ValueError for unequal or garbled inputs, a gain sign other than
    +1 or -1, fewer than 4 cycles, a start residual inside the dead band,
    or no cycle to judge."""
    if gain_sign not in (1, -1):
        raise ValueError(f"gain sign {gain_sign} is neither +1 nor -1")
    error = np.asarray(error, dtype=float)
    charge = np.asarray(charge, dtype=float)
    residual = np.asarray(residual, dtype=float)
    if not (error.ndim == charge.ndim == residual.ndim == 1):
        raise ValueError("error, charge and residual must be 1-D")
    if not (len(error) == len(charge) == len(residual)):
        raise ValueError("error, charge and residual must be of one length")
    if len(error) < 4:
        raise ValueError("at least 4 cycles are needed")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(charge))
            and np.all(np.isfinite(residual))):
        raise ValueError("NaN or infinite values")
    if abs(residual[0]) <= dead_band:
        raise ValueError(f"start residual {residual[0] * 1e12:.0f} ps lies in the dead band")
    judged = np.abs(error) > dead_band
    if not np.any(judged):
        raise ValueError("no cycle outside the dead band")
    wrong = int(np.sum(judged & (np.sign(charge * gain_sign) != np.sign(error))))
    moved = (residual[0] - np.mean(residual[-3:])) * np.sign(residual[0]) > 0
    return wrong + (0 if moved else 1)


# ----------------------------------------------------------------------------
# Linear model on the same start
# ----------------------------------------------------------------------------

def phase_response(loop_filter, pump_current, gain, state, cycles, period=PERIOD,
                   frequency=TARGET, sign=None):
    """Residual phase error (s) of the linear loop at `cycles` reference
    edges, from state = (v_C1, v_ctrl, v_tune, residual) at edge 0, the
    voltages taken from their settled value.

    The pump's charge, pump_current times the residual, lands on C2 at each
    edge (its pulse is short against the period), and the filter, the
    oscillator gain (Hz/V, signed as measured) and the integration of
    frequency into feedback phase run exactly between edges. The decks
    cross the pump by the gain's sign (sign None: osc.GAIN_SIGN), so a
    positive residual (late feedback) draws charge of that sign, and a
    gain of the other sign raises ValueError."""
    from scipy.linalg import expm

    sign = osc.gain_sign(sign)

    r1, c1, c2, r3, c3 = (loop_filter.r1, loop_filter.c1, loop_filter.c2,
                          loop_filter.r3, loop_filter.c3)
    if not all(value > 0 for value in (r1, c1, c2, r3, c3)):
        raise ValueError("every filter value must be positive")
    if not (pump_current > 0 and period > 0 and frequency > 0):
        raise ValueError("pump current, period and frequency must be positive")
    if not gain * sign > 0:
        raise ValueError(f"gain {gain:.4g} Hz/V does not have the sign {sign:+d}")
    state = np.asarray(state, dtype=float)
    if state.shape != (4,) or not np.all(np.isfinite(state)):
        raise ValueError("state must hold four finite values")
    if cycles < 1:
        raise ValueError("at least one cycle")
    matrix = np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0.0, 0.0],
        [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2), 0.0],
        [0.0, 1 / (r3 * c3), -1 / (r3 * c3), 0.0],
        [0.0, 0.0, -gain / frequency, 0.0],
    ])
    step = expm(matrix * period)
    residual = np.empty(cycles)
    for k in range(cycles):
        residual[k] = state[3]
        state = state.copy()
        state[1] += sign * pump_current * state[3] / c2
        state = step @ state
    return residual


def step_error_pct(residual, model, start=None):
    """RMS of (residual - model) over the compared cycles, in percent of
    the step, |start| (default residual[0]).

    Raises ValueError for unequal, empty or garbled inputs or a step under
    1 ps."""
    residual, model = measure.paired("residual", residual, "model", model)
    start = residual[0] if start is None else start
    if not abs(start) >= measure.MIN_START_ERROR:
        raise ValueError(f"step {start:.3e} s is below 1 ps")
    return 100.0 * np.sqrt(np.mean((residual - model) ** 2)) / abs(start)
