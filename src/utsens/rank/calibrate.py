import math
from dataclasses import dataclass
from importlib import resources
from string import Template

from .. import kit
from ..errors import UtsensError
from ..spice.pool import Job

POLARITIES = ("nmos", "pmos")
LOADS = (20e-15, 60e-15)     # farads on the drain of the two resistance runs
RAMP_START = 10e-12          # the DC state holds until here
SWITCH_RAMP = 5e-12          # gate step of the resistance runs
CHARGE_RAMP = 20e-12         # full swing of the charge runs
SWITCH_WINDOW = 1e-9         # run time after the ramp starts
CHARGE_WINDOW = 100e-12
STEP = 0.5e-12               # maximum time step


class CalibrationError(UtsensError):
    pass


@dataclass(frozen=True)
class Polarity:
    rsq: float  # ohms per square, effective switching resistance
    gate: float  # F/m^2 of gate area
    junction_area: float  # F/m^2 of AD/AS
    junction_perimeter: float  # F/m of PD/PS


@dataclass(frozen=True)
class Calibration:
    corner: str
    nmos: Polarity
    pmos: Polarity

    def of(self, polarity):
        if polarity == "nmos":
            return self.nmos
        if polarity == "pmos":
            return self.pmos
        raise ValueError(f"unknown polarity {polarity!r}")


@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float
    area: float       # AD and AS
    perimeter: float  # PD and PS


# sizes of sg13g2_inv_1
DEVICES = {
    "nmos": Device("sg13_lv_nmos", 740e-9, 130e-9, 2.516e-13, 2.16e-6),
    "pmos": Device("sg13_lv_pmos", 1.12e-6, 130e-9, 3.808e-13, 2.92e-6),
}


# DECKS

def levels(polarity, corner):
    """The rail that holds the device off, and the far rail that turns it on."""
    return (0.0, corner.vdd) if polarity == "nmos" else (corner.vdd, 0.0)


def render(deck, polarity, corner, ramp, drain=None):
    device = DEVICES[polarity]
    drain_area, drain_perimeter = drain or (device.area, device.perimeter)
    rail, far = levels(polarity, corner)
    text = resources.files("utsens.decks").joinpath(f"calibrate_{deck}.sp").read_text()
    return Template(text).substitute(
        model=device.model, corner=corner.name, section=corner.models_section,
        temp=f"{corner.temp:g}", rail=f"{rail:g}", far=f"{far:g}",
        start=f"{RAMP_START:.6g}", end=f"{RAMP_START + ramp:.6g}",
        width=f"{device.width:.6g}", length=f"{device.length:.6g}",
        source_area=f"{device.area:.6g}", source_perimeter=f"{device.perimeter:.6g}",
        drain_area=f"{drain_area:.6g}", drain_perimeter=f"{drain_perimeter:.6g}")


def transient(window):
    return f"tran {STEP:.6g} {RAMP_START + window:.6g} 0 {STEP:.6g}"


def charge_job(circuit, source):
    return Job(circuit, (transient(CHARGE_WINDOW),
                         f"meas tran charge integ i({source}) from=0 to={RAMP_START + CHARGE_WINDOW:.6g}"),
               ("charge",))


def jobs(polarity, corner):
    """Every run of one polarity by name. The junction runs add one drain area
    and one drain perimeter to the kit's, so their differences leave the overlap out."""
    device = DEVICES[polarity]
    half = corner.vdd / 2
    gate_edge, drain_edge = ("rise", "fall") if polarity == "nmos" else ("fall", "rise")
    found = {}

    # switching resistance
    circuit = render("resistance", polarity, corner, SWITCH_RAMP)
    for index, load in enumerate(LOADS):
        found[f"t50 {index}"] = Job(circuit, (
            f"alter c_load = {load:.6g}", transient(SWITCH_WINDOW),
            f"meas tran t50 trig v(gate) val={half:.6g} {gate_edge}=1 "
            f"targ v(drain) val={half:.6g} {drain_edge}=1"), ("t50",))

    # gate and junction charge
    found["gate"] = charge_job(render("gate", polarity, corner, CHARGE_RAMP), "v_gate")
    for name, area, perimeter in (("junction", device.area, device.perimeter),
                                  ("area", 2 * device.area, device.perimeter),
                                  ("perimeter", device.area, 2 * device.perimeter)):
        found[name] = charge_job(render("junction", polarity, corner, CHARGE_RAMP, (area, perimeter)), "v_drain")
    return found


# FIGURES

def figure(name, value, keys):
    if not (math.isfinite(value) and value > 0):
        raise CalibrationError(f"{name} is {value:g} [deck {', '.join(keys)}]")
    return value


def polarity_figures(polarity, corner, measured):
    """measured maps each run name to its value and deck hash."""
    device = DEVICES[polarity]
    rail, far = levels(polarity, corner)
    where = f"{polarity} at {corner.name}"

    def capacitance(name):
        # The source current is negative while it drives its node up
        return -measured[name][0] / (far - rail)

    def keys(*names):
        return [measured[name][1] for name in names]

    delay = measured["t50 1"][0] - measured["t50 0"][0]
    resistance = delay / (math.log(2) * (LOADS[1] - LOADS[0]))
    base = capacitance("junction")
    return Polarity(
        rsq=figure(f"{where} rsq", resistance * device.width / device.length, keys("t50 0", "t50 1")),
        gate=figure(f"{where} gate capacitance", capacitance("gate") / (device.width * device.length),
                    keys("gate")),
        junction_area=figure(f"{where} junction area capacitance", (capacitance("area") - base) / device.area,
                             keys("junction", "area")),
        junction_perimeter=figure(f"{where} junction perimeter capacitance",
                                  (capacitance("perimeter") - base) / device.perimeter,
                                  keys("junction", "perimeter")))


def calibrate(pool, corner):
    if isinstance(corner, str):
        if corner not in kit.CORNERS:
            raise CalibrationError(f"unknown corner {corner!r}")
        corner = kit.CORNERS[corner]

    named = [(polarity, name, job) for polarity in POLARITIES
             for name, job in jobs(polarity, corner).items()]
    outcomes = pool.run([job for _, _, job in named])

    measured = {polarity: {} for polarity in POLARITIES}
    for (polarity, name, job), outcome in zip(named, outcomes):
        if outcome.values is None:
            raise CalibrationError(f"{polarity} {name} run at {corner.name} failed: {outcome.error}")
        measured[polarity][name] = (outcome.values[job.measures[0]], outcome.key)

    figures = {polarity: polarity_figures(polarity, corner, measured[polarity]) for polarity in POLARITIES}
    return Calibration(corner.name, figures["nmos"], figures["pmos"])
