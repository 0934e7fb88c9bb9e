# Mixer hand model

"""Operating point, gain, IF corner and dissipation of the mixer by hand calculation.

Every quantity inside is in SI units: ohm, farad, ampere, volt, metre, hertz and kelvin. The sizing file
states its own units, and pewit.design reads it. Device widths are turned into metres here, and resistor
sizes enter only as the kit's ratios of length to width. The device constants below are the kit's own
model parameters, except the sg13_hv_nmos square law, which was fitted to the kit model in ngspice and is
checked against it by tests/test_hand.py. The IF chain, from the quad's collector current through the
cascode, the load and the Sallen-Key filter to the follower's output, is one side of the differential
circuit as a nodal matrix of hybrid-pi stages, solved at each frequency.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
NOMINAL = 27 + ZERO_CELSIUS
LIMITS = Path(__file__).parent.parent / "signoff" / "mixer.limits.toml"

# Specification conditions
LO_EMF = 0.2
SOURCE_LEG = 25.0
LOAD_CAPACITANCE = 10e-15
IF_FREQUENCY = 3e9

# Reference frequency of the IF chain's corner, where the chain is flat
CHAIN_START = 1e8

# IF wiring of the last extraction, the larger of if_p and if_n in signoff's rc netlist of 2026-12-22.
# That layout predates the cascodes, so the figure stands on the load nodes ld_p and ld_n until the next one.
IF_WIRING = 7.6e-15

# Resistor sheets in ohm per square at each corner, and temperature coefficients per kelvin
SHEET = {
    "rppd": {"typ": design.RPPD_SHEET, "wcs": 286.0, "bcs": 234.0},
    "rsil": {"typ": design.RSIL_SHEET, "wcs": 7.98, "bcs": 6.02},
}
BODY_TC = {"rppd": (170e-6, 0.4e-6), "rsil": (3100e-6, 0.3e-6)}
HEAD_TC = {"rppd": (-950e-6, 0.0), "rsil": (3100e-6, 0.3e-6)}

# Resistor parasitics of the kit model, per um2 of area and per um of edge on each side
RESISTOR_AREA_CAPACITANCE = 90e-18
RESISTOR_EDGE_CAPACITANCE = 25e-18
RESISTOR_HEAD_LENGTH = 0.86

# cmim area factor at each corner
CMIM_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# npn13G2 VBIC card of the kit, per Nx = 4 device, with the temperature exponents and junction grading
NPN = dict(
    is_=4.81e-17, nf=1.018, ea=1.056, xis=2.30,
    ibei=1.9e-19, nei=1.066, eaie=1.056, xii=3.30,
    iben=4.0e-16, nen=2.0, eane=1.12, xin=3.30,
    re=7.13, xre=-0.42, rbx=6.93, rbi=22.0, xrb=0.90, rth=3.26e3,
    cje=8.418e-15, cbeo=8.0e-16, pe=0.92, me=0.12, fc=0.8,
    cbco=2.36e-15, cjc=1.53e-15, cjep=3.56e-15, pc=0.558, mc=0.12,
    cjcp=4.56e-15, ps=0.46, ms=0.23, tf=2.08e-13, ikf=9.0e-3,
)

# npn13G2 corner factors of the kit's cornerHBT library
HBT_FACTORS = {
    "typ": dict(is_=1.0, ibei=1.0, re=1.0, rbx=1.0, cje=1.0, cjc=1.0, cjcp=1.0, tf=1.0),
    "wcs": dict(is_=0.74, ibei=1.33, re=1.27, rbx=1.12, cje=1.17, cjc=1.13, cjcp=1.11, tf=1.11),
    "bcs": dict(is_=1.26, ibei=0.67, re=0.73, rbx=0.88, cje=0.83, cjc=0.87, cjcp=0.89, tf=0.89),
}

# sg13_hv_nmos square law fitted at W/L = 10/0.5 over 60 to 200 uA and VDS of 0.4 and 1.0 V, with the
# threshold's rise per volt of source-bulk bias taken from VSB = 0.15 V
NMOS_THRESHOLD = {"tt": 0.622, "ss": 0.682, "ff": 0.562}
NMOS_THRESHOLD_TC = -0.70e-3
NMOS_GAIN = {"tt": 97.1e-6, "ss": 91.7e-6, "ff": 103.4e-6}
NMOS_GAIN_EXPONENT = -1.2
NMOS_LAMBDA = 0.215
NMOS_BODY = 0.23


class HandError(ValueError):
    """A sizing or a condition that the hand model can't use."""


@dataclass(frozen=True)
class Conditions:
    """A corner, with vdd in volts and the temperature in kelvin."""

    name: str
    mos: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temperature: float

    @property
    def celsius(self):
        return self.temperature - ZERO_CELSIUS


def corner(name, temperature=None, limits=LIMITS):
    """The conditions of a corner of the specification, with its temperature in C optionally replaced."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HandError(f"{limits}: can't read the corners: {error}") from None
    for row in table.get("corner", []):
        if row.get("name") == name:
            break
    else:
        raise HandError(f"no corner named {name!r} in {limits}")
    process = row.get("process", "tt")
    if process not in NMOS_THRESHOLD:
        raise HandError(f"corner {name}: process {process!r} is not tt, ss or ff")
    celsius = row["temp"] if temperature is None else temperature
    return Conditions(
        name=name if temperature is None else f"{name} at {celsius:g} C",
        mos=process,
        hbt=row.get("hbt", "typ"),
        res=row.get("res", "typ"),
        cap=row.get("cap", "typ"),
        vdd=float(row["vdd"]),
        temperature=celsius + ZERO_CELSIUS,
    )


def thermal_voltage(temperature):
    return BOLTZMANN * temperature / CHARGE


# Resistors

def resistance(part, conditions):
    """Resistance of a kit resistor chain at a corner and temperature."""
    delta = conditions.temperature - NOMINAL
    sheet = SHEET[part.model][conditions.res]
    offset = {"rppd": design.RPPD_WIDTH_OFFSET, "rsil": design.RSIL_WIDTH_OFFSET}[part.model]
    head = {"rppd": design.RPPD_HEAD, "rsil": design.RSIL_HEAD}[part.model]
    first, second = BODY_TC[part.model]
    body = sheet * part.l / (part.w + offset) * (1 + first * delta + second * delta**2)
    first, second = HEAD_TC[part.model]
    heads = 2 * head / part.w * (1 + first * delta + second * delta**2)
    return part.segments * (body + heads)


def resistor_capacitance(part):
    """Whole parasitic capacitance of a kit resistor chain to its bulk."""
    length = part.l + RESISTOR_HEAD_LENGTH
    side = RESISTOR_AREA_CAPACITANCE * 0.5 * length * part.w + RESISTOR_EDGE_CAPACITANCE * (length + part.w)
    return part.segments * 2 * side


# npn13G2

@dataclass(frozen=True)
class Hbt:
    """One npn13G2 instance of Nx = nx at a corner, from the kit's VBIC card."""

    nx: int
    corner: str

    def _factor(self, name):
        return HBT_FACTORS[self.corner][name]

    def saturation_currents(self, temperature):
        """Collector, ideal base and non-ideal base saturation currents with their emission coefficients."""
        area = self.nx * 0.25
        ratio = temperature / NOMINAL
        vt = thermal_voltage(temperature)

        def scaled(value, emission, energy, exponent):
            return value * (ratio**exponent * math.exp(-energy * (1 - ratio) / vt)) ** (1 / emission)

        return (
            (scaled(NPN["is_"] * area * self._factor("is_"), NPN["nf"], NPN["ea"], NPN["xis"]), NPN["nf"]),
            (scaled(NPN["ibei"] * area * self._factor("ibei"), NPN["nei"], NPN["eaie"], NPN["xii"]), NPN["nei"]),
            (scaled(NPN["iben"] * area, NPN["nen"], NPN["eane"], NPN["xin"]), NPN["nen"]),
        )

    def emitter_resistance(self, temperature):
        return NPN["re"] * (4 / self.nx) * self._factor("re") * (temperature / NOMINAL) ** NPN["xre"]

    def base_resistance(self, temperature):
        return (NPN["rbx"] + NPN["rbi"]) * (4 / self.nx) ** 0.95 * self._factor("rbx") \
            * (temperature / NOMINAL) ** NPN["xrb"]

    def thermal_resistance(self):
        return NPN["rth"] * (4 / self.nx) ** 0.9

    def knee(self):
        """Knee current of high injection."""
        return NPN["ikf"] * self.nx * 0.25

    def bias(self, emitter_current, temperature):
        """Internal VBE, collector and base current for an emitter current, with high injection in the collector.

        A device whose VCE has gone negative cools itself through the self-heating, to a few kelvin or under
        zero, where the device law overflows or turns complex. That is a HandError, since no bias holds there."""
        refused = HandError(f"an npn13G2 self-heated to {temperature:.4g} K, which a negative VCE gives, so the "
                            "bias can't hold")
        if not temperature > 0:
            raise refused
        collector, ideal, leak = self.saturation_currents(temperature)
        vt = thermal_voltage(temperature)

        def currents(vbe):
            try:
                forward = collector[0] * math.exp(vbe / (collector[1] * vt))
                ic = 2 * forward / (1 + math.sqrt(1 + 4 * forward / self.knee()))
                ib = ideal[0] * math.exp(vbe / (ideal[1] * vt)) + leak[0] * math.exp(vbe / (leak[1] * vt))
            except OverflowError:
                raise refused from None
            return ic, ib

        low, high = 0.3, 1.3
        for _ in range(80):
            middle = 0.5 * (low + high)
            ic, ib = currents(middle)
            low, high = (middle, high) if ic + ib < emitter_current else (low, middle)
        ic, ib = currents(0.5 * (low + high))
        return 0.5 * (low + high), ic, ib

    def transconductance(self, collector_current, temperature):
        """Small-signal gm at a collector current. With the knee, ic = is exp(vbe / nf VT) / qb and qb = 1 + ic / ikf,
        so gm falls by (1 + x) / (1 + 2 x) at x = ic / ikf."""
        x = collector_current / self.knee()
        return collector_current / (NPN["nf"] * thermal_voltage(temperature)) * (1 + x) / (1 + 2 * x)

    def collector_capacitance(self, vcb, vcs):
        """Capacitance at the collector to the base, at vcb of reverse bias, and to the substrate, at vcs."""
        area = self.nx * 0.25
        junction = (NPN["cjc"] + NPN["cjep"]) * area * self._factor("cjc")
        to_base = NPN["cbco"] * area + junction / (1 + max(vcb, -0.3) / NPN["pc"]) ** NPN["mc"]
        to_substrate = NPN["cjcp"] * area**0.8 * self._factor("cjcp") / (1 + max(vcs, 0.0) / NPN["ps"]) ** NPN["ms"]
        return to_base, to_substrate

    def emitter_capacitance(self, vbe, collector_current, temperature):
        """Base-emitter depletion, overlap and diffusion capacitance at an internal VBE and collector current.

        Above fc pe the kit's card takes the depletion capacitance as linear in voltage, and so does this."""
        area = self.nx * 0.25
        zero = NPN["cje"] * area**0.975 * self._factor("cje")
        pe, me, fc = NPN["pe"], NPN["me"], NPN["fc"]
        if vbe < fc * pe:
            depletion = zero / (1 - vbe / pe) ** me
        else:
            depletion = zero / (1 - fc) ** (1 + me) * (1 - fc * (1 + me) + me * vbe / pe)
        transit = NPN["tf"] * self._factor("tf") * (temperature / 300.0) ** 0.7
        overlap = NPN["cbeo"] * area**0.975
        return depletion + overlap + transit * collector_current / thermal_voltage(temperature)


@dataclass(frozen=True)
class Device:
    """Bias of one npn13G2 instance in the operating point."""

    collector_current: float
    base_current: float
    vbe: float
    junction: float
    vce: float
    temperature: float


# sg13_hv_nmos

def nmos_law(conditions, vsb):
    """Threshold and gain factor of the fitted square law at a corner, temperature and source-bulk bias."""
    delta = conditions.temperature - NOMINAL
    threshold = NMOS_THRESHOLD[conditions.mos] + NMOS_THRESHOLD_TC * delta + NMOS_BODY * vsb
    gain = NMOS_GAIN[conditions.mos] * (conditions.temperature / NOMINAL) ** NMOS_GAIN_EXPONENT
    return threshold, gain


def nmos_current(vgs, vds, vsb, width, length, conditions):
    """Saturation drain current of an sg13_hv_nmos."""
    threshold, gain = nmos_law(conditions, vsb)
    return 0.5 * gain * width / length * max(vgs - threshold, 0.0) ** 2 * (1 + NMOS_LAMBDA * vds)


def nmos_gate(current, vds, vsb, width, length, conditions):
    """Gate-source voltage and overdrive of an sg13_hv_nmos in saturation for a drain current."""
    threshold, gain = nmos_law(conditions, vsb)
    overdrive = math.sqrt(2 * current / (gain * width / length * (1 + NMOS_LAMBDA * vds)))
    return threshold + overdrive, overdrive


# Operating point

@dataclass(frozen=True)
class OperatingPoint:
    """DC state of the mixer with no LO and no RF. Currents are per side unless named otherwise.

    load_current is the current in RL, the cascode's collector current with the follower's base current."""

    reference_current: float
    tail_current: float
    bleed_current: float
    quad_current: float
    load_current: float
    follower_current: float
    supply_current: float
    dissipation: float
    sink_vds: float
    sink_overdrive: float
    nodes: dict
    transconductor: Device
    quad: Device
    cascode: Device
    follower: Device

    @property
    def bleed_share(self):
        return self.bleed_current / self.tail_current

    @property
    def vce(self):
        return {"transconductor": self.transconductor.vce, "quad": self.quad.vce, "cascode": self.cascode.vce,
                "follower": self.follower.vce}

    @property
    def vce_max(self):
        return max(self.vce.values())

    @property
    def collector_drop(self):
        """Drop across RFC, which carries both followers."""
        return self.nodes["vcc"] - self.nodes["nf"]


def thevenin(vdd, top, bottom):
    """Open-circuit voltage and source resistance of a divider on vdd."""
    return vdd * bottom / (top + bottom), top * bottom / (top + bottom)


def outer_vbe(device, bias, temperature):
    """VBE at the terminals, from the internal VBE and the currents through RE and RB."""
    vbe, ic, ib = bias
    return vbe + (ic + ib) * device.emitter_resistance(temperature) + ib * device.base_resistance(temperature)


def operating_point(mixer, conditions):
    """Solve the DC operating point of a sized mixer at a corner."""
    vdd = conditions.vdd
    hot = conditions.temperature
    r = {name: resistance(getattr(mixer, name), conditions) for name in (
        "re", "rs", "rsr", "rref", "rbl", "rb_top", "rb_bottom", "rb", "rd_top", "rd_bottom", "rlo", "rl",
        "rc_top", "rc_bottom", "rfa", "rfb", "rfe", "rfc")}
    rf_device = Hbt(mixer.q_rf.nx, conditions.hbt)
    lo_device = Hbt(mixer.q_lo.nx, conditions.hbt)
    cascode_device = Hbt(mixer.q_cascode.nx, conditions.hbt)
    follower_device = Hbt(mixer.q_follower.nx, conditions.hbt)
    sink_w, sink_l = mixer.sink.w * 1e-6, mixer.sink.l * 1e-6
    reference_w = mixer.reference.w * 1e-6

    # Reduce the three dividers to their Thevenin sources
    divider, divider_r = thevenin(vdd, r["rb_top"], r["rb_bottom"])
    lo_divider, lo_divider_r = thevenin(vdd, r["rd_top"], r["rd_bottom"])
    cascode_divider, cascode_divider_r = thevenin(vdd, r["rc_top"], r["rc_bottom"])

    # Solve the reference diode and its degeneration
    low, high = 0.0, vdd / r["rref"]
    for _ in range(80):
        current = 0.5 * (low + high)
        source = current * r["rsr"]
        vgs = nmos_gate(current, 1.0, source, reference_w, sink_l, conditions)[0]

        # Take a second pass because the diode's VDS is its own VGS
        vgs = nmos_gate(current, vgs, source, reference_w, sink_l, conditions)[0]
        excess = vdd - current * r["rref"] - vgs - current * r["rsr"]
        low, high = (current, high) if excess > 0 else (low, current)
    reference = 0.5 * (low + high)
    gate = vgs + reference * r["rsr"]

    def follow(load_collector, temperature):
        """Follower emitter current, its bias, and the load, filter and IF nodes for a cascode collector current."""
        units = mixer.q_follower.units
        low, high = 0.0, vdd / r["rfe"]
        for _ in range(80):
            current = 0.5 * (low + high)
            bias = follower_device.bias(max(current, 1e-12) / units, temperature)
            base = bias[2] * units
            ld = vdd - r["rl"] * (load_collector + base)
            fb = ld - base * (r["rfa"] + r["rfb"])
            pin = fb - outer_vbe(follower_device, bias, temperature)
            low, high = (current, high) if pin / r["rfe"] > current else (low, current)
        return current, bias, ld, fb, pin

    # Iterate the stages to a fixed point, each device at its self-heated temperature
    tail = reference * mixer.ratio
    sink_vds = 0.5
    rf_hot = lo_hot = cascode_hot = follower_hot = hot
    quad = 0.8 * tail
    for _ in range(200):

        # Step the tail a fifth of the way, since a whole step overshoots through the square law
        vgs, overdrive = nmos_gate(tail, sink_vds, tail * r["rs"], sink_w, sink_l, conditions)
        tail_new = tail + 0.2 * (gate - vgs - tail * r["rs"]) / r["rs"]

        # Bias the transconductor from the base divider
        rf_bias = rf_device.bias(tail / mixer.q_rf.units, rf_hot)
        rf_vbe, rf_ic, rf_ib = rf_bias
        base_current = rf_ib * mixer.q_rf.units
        nb = divider - 2 * base_current * divider_r
        b1 = nb - base_current * r["rb"]
        rf_outer = outer_vbe(rf_device, rf_bias, rf_hot)
        e1 = b1 - rf_outer
        x1 = e1 - tail * r["re"]
        s1 = tail * r["rs"]
        sink_vds = x1 - s1

        # Bias the quad from the LO divider and share the transconductor current with the bleed
        lo_bias = lo_device.bias(max(quad, 1e-9) / 2 / mixer.q_lo.units, lo_hot)
        lo_vbe, lo_ic, lo_ib = lo_bias
        quad_base = 4 * lo_ib * mixer.q_lo.units
        nl = lo_divider - quad_base * lo_divider_r
        lb = nl - quad_base / 2 * r["rlo"]
        lo_outer = outer_vbe(lo_device, lo_bias, lo_hot)
        c1 = lb - lo_outer
        bleed = (vdd - c1) / r["rbl"]
        collector = rf_ic * mixer.q_rf.units
        quad = quad + 0.5 * (collector - bleed - quad)
        quad_collector = 2 * lo_ic * mixer.q_lo.units

        # Take the quad's collector current through the cascode, whose base hangs on its own divider
        cascode_bias = cascode_device.bias(quad_collector / mixer.q_cascode.units, cascode_hot)
        cascode_vbe, cascode_ic, cascode_ib = cascode_bias
        nc = cascode_divider - 2 * cascode_ib * mixer.q_cascode.units * cascode_divider_r
        cascode_outer = outer_vbe(cascode_device, cascode_bias, cascode_hot)
        k = nc - cascode_outer
        load_collector = cascode_ic * mixer.q_cascode.units

        # Drive the follower from the load node through the filter resistors
        follower_current, follower_bias, ld, fb, pin = follow(load_collector, follower_hot)
        follower_vbe, follower_ic, follower_ib = follower_bias
        follower_outer = outer_vbe(follower_device, follower_bias, follower_hot)
        nf = vdd - r["rfc"] * 2 * follower_ic * mixer.q_follower.units

        # Heat each device by its own dissipation
        rf_vce, lo_vce, cascode_vce, follower_vce = c1 - e1, k - c1, ld - k, nf - pin
        temperatures = (rf_hot, lo_hot, cascode_hot, follower_hot)
        rf_hot = hot + rf_device.thermal_resistance() * rf_ic * rf_vce
        lo_hot = hot + lo_device.thermal_resistance() * lo_ic * lo_vce
        cascode_hot = hot + cascode_device.thermal_resistance() * cascode_ic * cascode_vce
        follower_hot = hot + follower_device.thermal_resistance() * follower_ic * follower_vce

        settled = max(abs(a - b) for a, b in zip(temperatures, (rf_hot, lo_hot, cascode_hot, follower_hot)))
        if abs(tail_new - tail) < 1e-12 and abs(collector - bleed - quad) < 1e-12 and settled < 1e-6:
            tail = tail_new
            break
        tail = tail_new
    else:
        raise HandError("the operating point did not settle in 200 steps")
    if collector - bleed <= 0:
        raise HandError(f"bleed.ohms of {mixer.rbl.ohms:g} ohm draws {bleed * 1e3:.3g} mA at {conditions.name}, "
                        f"all of the {collector * 1e3:.3g} mA transconductor current, so the quad carries none")

    load_current = load_collector + follower_ib * mixer.q_follower.units
    dividers = (vdd - nb) / r["rb_top"] + (vdd - nl) / r["rd_top"] + (vdd - nc) / r["rc_top"]
    supply = 2 * (bleed + load_current) + reference + dividers + (vdd - nf) / r["rfc"]
    nodes = dict(vcc=vdd, nb=nb, b1=b1, e1=e1, x1=x1, s1=s1, g=gate, nl=nl, lb=lb, c1=c1, nc=nc, k_p=k, ld_p=ld,
                 fb_p=fb, if_p=pin, nf=nf)
    return OperatingPoint(
        reference_current=reference,
        tail_current=tail,
        bleed_current=bleed,
        quad_current=quad,
        load_current=load_current,
        follower_current=follower_current,
        supply_current=supply,
        dissipation=vdd * supply,
        sink_vds=sink_vds,
        sink_overdrive=overdrive,
        nodes=nodes,
        transconductor=Device(rf_ic, rf_ib, rf_outer, rf_vbe, rf_vce, rf_hot),
        quad=Device(lo_ic, lo_ib, lo_outer, lo_vbe, lo_vce, lo_hot),
        cascode=Device(cascode_ic, cascode_ib, cascode_outer, cascode_vbe, cascode_vce, cascode_hot),
        follower=Device(follower_ic, follower_ib, follower_outer, follower_vbe, follower_vce, follower_hot),
    )


# Small signal

def switching_factor(amplitude, pair_current, series_resistance, temperature, points=400):
    """Fundamental of the quad pair's current split over that of a square wave, for a sine LO at the bases.

    The pair's law with emitter resistance is v = 2 VT atanh(x) + x I R, where x is the share of the pair's
    current taken by one side."""
    vt = thermal_voltage(temperature)
    share = np.linspace(-1 + 1e-9, 1 - 1e-9, 20001)
    voltage = 2 * vt * np.arctanh(share) + share * pair_current * series_resistance
    angle = (np.arange(points) + 0.5) * math.pi / points
    split = np.interp(amplitude * np.cos(angle), voltage, share)
    fundamental = 2 / math.pi * np.sum(split * np.cos(angle)) * math.pi / points
    return float(fundamental / (4 / math.pi))


# IF chain

@dataclass(frozen=True)
class Stage:
    """Hybrid pi of one npn13G2 group at its bias, with every unit of the group in parallel."""

    gm: float
    pi_conductance: float
    pi_capacitance: float
    base_resistance: float
    emitter_resistance: float
    mu_capacitance: float
    substrate_capacitance: float


def stage(device, bias, units, vcb, vcs):
    """The small-signal stage of a group of units from its operating point and its collector bias."""
    vt = thermal_voltage(bias.temperature)
    mu, substrate = device.collector_capacitance(vcb, vcs)
    return Stage(
        gm=units * device.transconductance(bias.collector_current, bias.temperature),
        pi_conductance=units * bias.base_current / (NPN["nei"] * vt),
        pi_capacitance=units * device.emitter_capacitance(bias.junction, bias.collector_current, bias.temperature),
        base_resistance=device.base_resistance(bias.temperature) / units,
        emitter_resistance=device.emitter_resistance(bias.temperature) / units,
        mu_capacitance=units * mu,
        substrate_capacitance=units * substrate,
    )


@dataclass(frozen=True)
class IfChain:
    """One side of the IF path, from the quad's collector current at k to the IF pin.

    In the differential mode vcc, nc and nf are AC ground. The quad current enters the cascode emitter
    against CK and the quad's collector capacitance at k. The cascode collector drives RL and the load node
    capacitance at ld, and the Sallen-Key low-pass RFA, RFB, CFA and CFB with the follower drives the pin,
    where RFE, its parasitic and the bench's load sit."""

    k_capacitance: float
    cascode: Stage
    load: float
    load_capacitance: float
    first: float
    second: float
    feedback: float
    ground: float
    middle_capacitance: float
    follower: Stage
    bias: float
    pin_capacitance: float

    # Nodes of the half circuit, with the internal emitter and base of the cascode and the follower
    K, CASCODE_EMITTER, CASCODE_BASE, LD, FA, FB, FOLLOWER_BASE, FOLLOWER_EMITTER, PIN = range(9)

    def solve(self, frequency):
        """Node voltages for 1 A into k at each frequency, one row per frequency."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * np.pi * frequency
        matrix = np.zeros((len(frequency), 9, 9), dtype=complex)

        def admittance(a, b, value):
            matrix[:, a, a] += value
            if b is not None:
                matrix[:, b, b] += value
                matrix[:, a, b] -= value
                matrix[:, b, a] -= value

        def transconductance(collector, base, emitter, gm):
            if collector is not None:
                matrix[:, collector, base] += gm
                matrix[:, collector, emitter] -= gm
            matrix[:, emitter, base] -= gm
            matrix[:, emitter, emitter] += gm

        cascode, follower = self.cascode, self.follower

        # Stamp the cascode, with its base at AC ground
        admittance(self.K, None, s * self.k_capacitance)
        admittance(self.K, self.CASCODE_EMITTER, 1 / cascode.emitter_resistance)
        admittance(self.CASCODE_BASE, self.CASCODE_EMITTER, cascode.pi_conductance + s * cascode.pi_capacitance)
        admittance(self.CASCODE_BASE, None, 1 / cascode.base_resistance)
        admittance(self.LD, self.CASCODE_BASE, s * cascode.mu_capacitance)
        transconductance(self.LD, self.CASCODE_BASE, self.CASCODE_EMITTER, cascode.gm)

        # Stamp the load node and the filter
        admittance(self.LD, None, 1 / self.load + s * (self.load_capacitance + cascode.substrate_capacitance))
        admittance(self.LD, self.FA, 1 / self.first)
        admittance(self.FA, None, s * self.middle_capacitance)
        admittance(self.FA, self.FB, 1 / self.second)
        admittance(self.FA, self.PIN, s * self.feedback)
        admittance(self.FB, None, s * self.ground)

        # Stamp the follower, with its collector at AC ground
        admittance(self.FB, self.FOLLOWER_BASE, 1 / follower.base_resistance)
        admittance(self.FOLLOWER_BASE, self.FOLLOWER_EMITTER, follower.pi_conductance + s * follower.pi_capacitance)
        admittance(self.FOLLOWER_BASE, None, s * follower.mu_capacitance)
        transconductance(None, self.FOLLOWER_BASE, self.FOLLOWER_EMITTER, follower.gm)
        admittance(self.FOLLOWER_EMITTER, self.PIN, 1 / follower.emitter_resistance)
        admittance(self.PIN, None, 1 / self.bias + s * self.pin_capacitance)

        current = np.zeros((len(frequency), 9, 1), dtype=complex)
        current[:, self.K, 0] = 1.0
        return np.linalg.solve(matrix, current)[:, :, 0]

    def transimpedance(self, frequency):
        """IF pin voltage over the quad's collector current at k, in ohm."""
        return self.solve(frequency)[:, self.PIN]

    def parts(self, frequency):
        """For 1 A into k at one frequency, the current into the cascode's emitter, its alpha, and the pin voltage."""
        v = self.solve(frequency)[0]
        emitter = (v[self.K] - v[self.CASCODE_EMITTER]) / self.cascode.emitter_resistance
        transport = self.cascode.gm * (v[self.CASCODE_EMITTER] - v[self.CASCODE_BASE])
        return dict(shunt=emitter, alpha=transport / emitter, pin=v[self.PIN])

    def follower_gain(self):
        """The follower's gain into RFE at DC."""
        v = self.solve(0.0)[0]
        return (v[self.PIN] / v[self.FB]).real

    def corner(self, drop=3.0, start=CHAIN_START, stop=1e12):
        """The first frequency at which the transimpedance falls drop dB below its value at start."""
        frequency = np.logspace(math.log10(start), math.log10(stop), 601)
        level = 20 * np.log10(np.abs(self.transimpedance(frequency)))
        target = level[0] - drop
        below = np.nonzero(level <= target)[0]
        if len(below) == 0:
            raise HandError(f"the IF chain does not fall {drop:g} dB by {stop:.3g} Hz")
        low, high = frequency[below[0] - 1], frequency[below[0]]
        for _ in range(60):
            middle = math.sqrt(low * high)
            found = 20 * math.log10(abs(self.transimpedance(middle)[0]))
            low, high = (middle, high) if found > target else (low, middle)
        return math.sqrt(low * high)


@dataclass(frozen=True)
class Estimate:
    """The hand model's figures for one sizing at one corner.

    gain_ideal is the bare formula (2/pi) gm RL / (1 + gm RE). gain multiplies it by the named losses.
    if_pole is the -3 dB corner of the IF chain from the quad's collector current to the IF pins."""

    conditions: Conditions
    op: OperatingPoint
    load: float
    degeneration: complex
    gm: float
    gain_ideal: float
    losses: dict
    lo_amplitude: float
    chain: IfChain
    if_pole: float
    rf_frequency: float
    details: dict

    @property
    def gain(self):
        return self.gain_ideal * math.prod(self.losses.values())

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)


def if_chain(mixer, conditions, op, wiring=IF_WIRING):
    """The IF chain of a sized mixer at its operating point, with wiring added on each load node."""
    cap = CMIM_FACTOR[conditions.cap]
    nodes = op.nodes
    lo_device = Hbt(mixer.q_lo.nx, conditions.hbt)
    quad_units = 2 * mixer.q_lo.units
    quad = stage(lo_device, op.quad, quad_units, nodes["k_p"] - nodes["lb"], nodes["k_p"])
    cascode = stage(Hbt(mixer.q_cascode.nx, conditions.hbt), op.cascode, mixer.q_cascode.units,
                    nodes["ld_p"] - nodes["nc"], nodes["ld_p"])
    follower = stage(Hbt(mixer.q_follower.nx, conditions.hbt), op.follower, mixer.q_follower.units,
                     nodes["nf"] - nodes["fb_p"], nodes["nf"])

    # Take a third of a grounded resistor's own capacitance at its live end, and half of a series one's at each end
    first_parasitic, second_parasitic = resistor_capacitance(mixer.rfa) / 2, resistor_capacitance(mixer.rfb) / 2
    return IfChain(
        k_capacitance=design.capacitance(mixer.ck.side) * cap + quad.mu_capacitance + quad.substrate_capacitance,
        cascode=cascode,
        load=resistance(mixer.rl, conditions),
        load_capacitance=resistor_capacitance(mixer.rl) / 3 + first_parasitic + wiring,
        first=resistance(mixer.rfa, conditions),
        second=resistance(mixer.rfb, conditions),
        feedback=design.capacitance(mixer.cfa.side) * cap,
        ground=design.capacitance(mixer.cfb.side) * cap + second_parasitic,
        middle_capacitance=first_parasitic + second_parasitic,
        follower=follower,
        bias=resistance(mixer.rfe, conditions),
        pin_capacitance=(resistor_capacitance(mixer.rfe) / 3 + design.capacitance(mixer.cif.side) * cap
                         + LOAD_CAPACITANCE),
    )


def estimate(mixer, conditions, rf_frequency=20e9, wiring=IF_WIRING):
    """Operating point, conversion gain at one RF frequency, and the IF corner, with wiring added on each load node."""
    op = operating_point(mixer, conditions)
    rf_device = Hbt(mixer.q_rf.nx, conditions.hbt)
    lo_device = Hbt(mixer.q_lo.nx, conditions.hbt)
    rf, lo = op.transconductor, op.quad
    units, quad_units = mixer.q_rf.units, 2 * mixer.q_lo.units
    quad_pi = lo_device.emitter_capacitance(lo.junction, lo.collector_current, lo.temperature)
    load = resistance(mixer.rl, conditions)
    cap = CMIM_FACTOR[conditions.cap]
    omega = 2 * math.pi * rf_frequency

    # Take the bare formula, RE with the HBT emitter resistance and half of CE's reactance
    gm = rf_device.transconductance(rf.collector_current, rf.temperature) * units
    bridge = design.capacitance(mixer.ce.side) * cap
    degeneration = resistance(mixer.re, conditions) + rf_device.emitter_resistance(rf.temperature) / units \
        + 1 / (1j * omega * 2 * bridge)
    gain_ideal = 2 / math.pi * abs(gm / (1 + gm * degeneration)) * load

    # Add the base resistance and base-emitter capacitance of the transconductor
    pi_admittance = rf.base_current * units / thermal_voltage(rf.temperature) \
        + 1j * omega * units * rf_device.emitter_capacitance(rf.junction, rf.collector_current, rf.temperature)
    base_r = rf_device.base_resistance(rf.temperature) / units
    denominator = 1 + gm * degeneration + pi_admittance * (base_r + degeneration)
    transconductance = gm / denominator

    # Split the RF current at c1 between the quad, the bleed resistor and the node's capacitance
    quad_z = 1 / (quad_units * lo_device.transconductance(lo.collector_current, lo.temperature)) \
        + lo_device.emitter_resistance(lo.temperature) / mixer.q_lo.units
    mu, substrate = rf_device.collector_capacitance(op.nodes["c1"] - op.nodes["b1"], op.nodes["c1"])
    c1_capacitance = units * (mu + substrate) + resistor_capacitance(mixer.rbl) / 3 + quad_units * quad_pi
    c1_z = 1 / (1 / quad_z + 1 / resistance(mixer.rbl, conditions) + 1j * omega * c1_capacitance)
    split = c1_z / quad_z

    # Divide the RF at the pin by CRF against the base, with the Miller multiplied collector capacitance
    miller = 1j * omega * units * mu * (1 + transconductance * c1_z)
    input_z = 1 / (pi_admittance / denominator + miller + 1 / resistance(mixer.rb, conditions))
    coupling = 1 / (1j * omega * design.capacitance(mixer.crf.side) * cap)
    divider = input_z / (input_z + coupling)

    # Find the LO swing at the quad bases through the source, CLO and the base capacitance
    lo_omega = omega + 2 * math.pi * IF_FREQUENCY
    base_z = 1 / (1 / resistance(mixer.rlo, conditions) + 1j * lo_omega * quad_units * quad_pi)
    clo = 1 / (1j * lo_omega * design.capacitance(mixer.clo.side) * cap)
    lo_amplitude = LO_EMF * abs(base_z / (base_z + SOURCE_LEG + clo))
    balance = lo_device.transconductance(lo.collector_current, lo.temperature)
    pi_at_lo = lo.base_current / thermal_voltage(lo.temperature) + 1j * lo_omega * quad_pi
    series = lo_device.emitter_resistance(lo.temperature) \
        + lo_device.base_resistance(lo.temperature) * abs(pi_at_lo) / balance
    switching = switching_factor(lo_amplitude, op.quad_current, series / mixer.q_lo.units, lo.temperature)

    # Take the IF current through the cascode, the load node, the filter and the follower at the IF
    chain = if_chain(mixer, conditions, op, wiring)
    parts = chain.parts(IF_FREQUENCY)
    shunt, alpha, follower = float(abs(parts["shunt"])), float(abs(parts["alpha"])), float(chain.follower_gain())
    losses = dict(
        transconductor=abs(transconductance / (gm / (1 + gm * degeneration))),
        input=abs(divider),
        c1_split=abs(split),
        switching=switching,
        cascode_shunt=shunt,
        cascode_alpha=alpha,
        follower=follower,
        if_filter=float(abs(parts["pin"])) / (load * shunt * alpha * follower),
    )
    return Estimate(
        conditions=conditions,
        op=op,
        load=load,
        degeneration=degeneration,
        gm=gm,
        gain_ideal=gain_ideal,
        losses=losses,
        lo_amplitude=lo_amplitude,
        chain=chain,
        if_pole=chain.corner(),
        rf_frequency=rf_frequency,
        details=dict(c1_capacitance=c1_capacitance, pin_impedance=input_z + coupling, wiring=wiring),
    )


def imbalance_leakage(impedance, imbalance, if_tone):
    """LO leakage in dBc of an IF tone of if_tone volts, from a DC current difference between the quad pairs.

    The quad switches the difference as a square wave, whose fundamental (4/pi) x imbalance reaches the IF
    pins through impedance, the magnitude in ohm of the IF chain's transimpedance at the LO frequency."""
    if not imbalance > 0 or not if_tone > 0 or not impedance > 0:
        raise HandError("an imbalance leakage needs a positive imbalance, IF tone and transimpedance")
    return 20 * math.log10(4 / math.pi * imbalance * impedance / if_tone)


# Large signal

def pair_output(drive, tail, quad, degeneration, split, temperature):
    """Differential quad current of the degenerated pair for a differential drive in volts.

    Each side's signal current i solves v = VT ln((I0 + i) / (I0 - i)) + 2 RE i. A share split of it
    reaches the quad, whose side current can't fall below zero, so each side clips at -quad."""
    vt = thermal_voltage(temperature)
    share = np.linspace(-1 + 1e-12, 1 - 1e-12, 40001)
    voltage = vt * np.log((1 + share) / (1 - share)) + 2 * degeneration * share * tail
    current = np.interp(drive, voltage, share) * tail
    return np.maximum(split * current, -quad) - np.maximum(-split * current, -quad)


@dataclass(frozen=True)
class Compression:
    """The hand model's input 1 dB compression point, and the drive at the pair that gives it."""

    ip1db_dbm: float
    pair_drive: float
    drive_ratio: float
    estimate: Estimate


def compression(mixer, conditions, rf_frequency=30e9, points=720):
    """Input P1dB in dBm of available power, from the degenerated pair with the quad current as its clip.

    The drive at the pair is the source EMF times the source divider, the CRF divider and the
    transconductor's base loss of the small-signal estimate. CE's reactance is left out of RE."""
    result = estimate(mixer, conditions, rf_frequency)
    rf = result.op.transconductor
    tail = rf.collector_current * mixer.q_rf.units
    pin = result.details["pin_impedance"]
    ratio = abs(pin / (pin + SOURCE_LEG)) * result.losses["input"] * result.losses["transconductor"]
    angle = (np.arange(points) + 0.5) * 2 * math.pi / points

    def fundamental(amplitude):
        output = pair_output(amplitude * np.cos(angle), tail, result.op.quad_current, result.degeneration.real,
                             result.losses["c1_split"], rf.temperature)
        return 2 * np.mean(output * np.cos(angle)) / amplitude

    # Find the drive at which the pair's fundamental falls 1 dB by bisection on a log scale
    small = fundamental(1e-4)
    target = small * 10 ** (-1 / 20)
    low, high = 1e-4, 10.0
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if fundamental(middle) > target else (low, middle)
    drive = math.sqrt(low * high)
    emf = drive / ratio
    return Compression(
        ip1db_dbm=10 * math.log10(emf ** 2 / (8 * 2 * SOURCE_LEG) / 1e-3),
        pair_drive=drive,
        drive_ratio=ratio,
        estimate=result,
    )


def load(path):
    """Read a sizing file for the hand model, naming the field at fault in one line."""
    try:
        return design.load(path)
    except design.SizingError as error:
        raise HandError(str(error)) from None


# Report

def report(result):
    """Lines of a short table for one estimate."""
    op = result.op
    chain = result.chain
    rows = [
        ("reference current", op.reference_current * 1e3, "mA"),
        ("tail current per side", op.tail_current * 1e3, "mA"),
        ("bleed current per side", op.bleed_current * 1e3, "mA"),
        ("bleed share", op.bleed_share, ""),
        ("quad current per side", op.quad_current * 1e3, "mA"),
        ("load current per side", op.load_current * 1e3, "mA"),
        ("follower current per side", op.follower_current * 1e3, "mA"),
        ("supply current", op.supply_current * 1e3, "mA"),
        ("dissipation", op.dissipation * 1e3, "mW"),
        ("transconductor VCE", op.transconductor.vce, "V"),
        ("quad VCE", op.quad.vce, "V"),
        ("cascode VCE", op.cascode.vce, "V"),
        ("follower VCE", op.follower.vce, "V"),
        ("sink VDS", op.sink_vds, "V"),
        ("sink overdrive", op.sink_overdrive, "V"),
        ("cascode base", op.nodes["nc"], "V"),
        ("load node", op.nodes["ld_p"], "V"),
        ("IF pin", op.nodes["if_p"], "V"),
        ("RFC drop", op.collector_drop, "V"),
        ("load RL", result.load, "ohm"),
        ("gm per side", result.gm * 1e3, "mS"),
        ("|RE| with CE", abs(result.degeneration), "ohm"),
        ("gain, bare formula", 20 * math.log10(result.gain_ideal), "dB"),
        ("LO at the quad bases", result.lo_amplitude, "V"),
        *((f"loss, {name.replace('_', ' ')}", value, "") for name, value in result.losses.items()),
        (f"gain at {result.rf_frequency / 1e9:g} GHz", result.gain_db, "dB"),
        ("k node capacitance", chain.k_capacitance * 1e15, "fF"),
        ("load node capacitance", (chain.load_capacitance + chain.cascode.substrate_capacitance
                                   + chain.cascode.mu_capacitance) * 1e15, "fF"),
        ("IF corner", result.if_pole / 1e9, "GHz"),
    ]
    lines = [f"hand model at {result.conditions.name} ({result.conditions.vdd:g} V, {result.conditions.celsius:g} C)"]
    lines += [f"  {name:<26} {value:10.4g} {unit}" for name, value, unit in rows]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand model of the mixer for a sizing file.")
    parser.add_argument("sizing", help="sizing file, such as design/mixer.toml")
    parser.add_argument("--corner", action="append", help="corner of the specification, tt by default")
    parser.add_argument("--rf-ghz", type=float, default=20.0, help="RF frequency of the gain figure")
    args = parser.parse_args(argv)
    try:
        mixer = load(args.sizing)
        for name in args.corner or ["tt"]:
            conditions = corner(name)
            print("\n".join(report(estimate(mixer, conditions, args.rf_ghz * 1e9))))
            print(f"  {'input P1dB at 30 GHz':<26} {compression(mixer, conditions).ip1db_dbm:10.4g} dBm")
    except HandError as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
