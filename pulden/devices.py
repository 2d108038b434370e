import math
import numbers
from dataclasses import dataclass
from typing import ClassVar

KIT = "sg13g2"
GRID_UM = 0.005
GRID_TOLERANCE_UM = 1e-9

# MOSFET limits
MOS_L_MIN_UM = 0.13
MOS_L_MAX_UM = 10.0
MOS_FINGER_W_MIN_UM = 0.15
MOS_FINGER_W_MAX_UM = 10.0
MOS_NG_MAX = 100

# Fingers narrower than one contact (2 x 0.07 um enclosure plus a 0.16 um cut)
# are centred on the contact, so an odd 0.005 um step leaves the PCell without
# contacts. Such fingers must be a multiple of 0.01 um.
MOS_CONTACT_FINGER_W_UM = 0.3
MOS_NARROW_FINGER_STEP_UM = 0.01

# MIM capacitor
CMIM_LW_MIN_UM = 1.14
CMIM_LW_MAX_UM = 1000.0
CMIM_C_MAX_F = 8e-12
CMIM_AREA_CAP_F_PER_M2 = 1.5e-3  # cmim_caspec
CMIM_PERIMETER_CAP_F_PER_M = 40e-12  # cmim_cpspec

# Poly resistor
RPPD_W_MIN_UM = 0.5
RPPD_W_MAX_UM = 1000.0
RPPD_L_MIN_UM = 0.5
RPPD_L_MAX_UM = 1000.0
RPPD_B_MAX = 100
RPPD_PS_MIN_UM = 0.18
RPPD_PS_MAX_UM = 9.99
RPPD_KAPPA = 1.85
RPPD_SUBCKT_DW_UM = 0.006  # weff in the rppd subcircuit
RPPD_CARD_DW_UM = 0.006  # xw of the r3_cmc card
RPPD_RSH_OHM = 260.0  # rsh_rppd, res_typ
RPPD_HEAD_OHM_M = 35e-6  # rzspec, per end

# The PCell draws broken devices for an even bend count once the poly space
# reaches 0.4 um, so these combinations are refused.
RPPD_EVEN_BEND_PS_LIMIT_UM = 0.4

# Bipolar
NPN_NX_MAX = 10
NPN_EMITTER_LENGTH = "0.9u"
NPN_EMITTER_WIDTH = "0.07u"


class DeviceError(ValueError):
    pass


# FORMATTING

def _shown(value):
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    return repr(value)


def _limit(value):
    return format(value, "g")


def _allowed(low, high, unit):
    suffix = f" {unit}" if unit else ""
    if high is None:
        return f"{_limit(low)}{suffix} or more"
    return f"{_limit(low)}{suffix} to {_limit(high)}{suffix}"


def _um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def _on_grid(value, step):
    return abs(value - round(value / step) * step) <= GRID_TOLERANCE_UM


# FIELD CHECKS

def _check_kit(device):
    if device.kit != KIT:
        raise DeviceError(
            f"{type(device).__name__} kit = {device.kit!r} is not supported, "
            f"the allowed kit is {KIT!r}"
        )


def _length(device, name, value, low, high):
    """Return a length in um as a float snapped to the layout grid."""
    label = f"{type(device).__name__} {name} = {_shown(value)}"
    allowed = _allowed(low, high, "um")

    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise DeviceError(f"{label} is not a number (allowed {allowed})")
    value = float(value)
    if not math.isfinite(value):
        raise DeviceError(f"{label} is not a finite number (allowed {allowed})")
    if value < low:
        raise DeviceError(f"{label} um is below the minimum {_limit(low)} um")
    if value > high:
        raise DeviceError(f"{label} um is above the maximum {_limit(high)} um")
    if not _on_grid(value, GRID_UM):
        raise DeviceError(f"{label} um is off the {_limit(GRID_UM)} um grid")

    snapped = round(round(value / GRID_UM) * GRID_UM, 3)
    object.__setattr__(device, name, snapped)
    return snapped


def _count(device, name, value, low, high=None):
    label = f"{type(device).__name__} {name} = {_shown(value)}"
    allowed = _allowed(low, high, "")

    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise DeviceError(f"{label} is not an integer (allowed {allowed})")
    value = int(value)
    if value < low:
        raise DeviceError(f"{label} is below the minimum {low}")
    if high is not None and value > high:
        raise DeviceError(f"{label} is above the maximum {high}")

    object.__setattr__(device, name, value)
    return value


# MOSFETS

@dataclass(frozen=True)
class _Mosfet:
    w: float  # total width over all fingers
    l: float
    ng: int = 1
    m: int = 1
    kit: str = KIT

    terminals: ClassVar[tuple[str, ...]] = ("d", "g", "s", "b")

    def __post_init__(self):
        _check_kit(self)
        name = type(self).__name__

        _length(self, "w", self.w, MOS_FINGER_W_MIN_UM, MOS_FINGER_W_MAX_UM * MOS_NG_MAX)
        _length(self, "l", self.l, MOS_L_MIN_UM, MOS_L_MAX_UM)
        _count(self, "ng", self.ng, 1, MOS_NG_MAX)
        _count(self, "m", self.m, 1)

        finger = self.w / self.ng
        label = f"{name} finger width w/ng = {finger:.6g} um (w = {self.w:g} um, ng = {self.ng})"
        if finger < MOS_FINGER_W_MIN_UM - GRID_TOLERANCE_UM:
            raise DeviceError(f"{label} is below the minimum {_limit(MOS_FINGER_W_MIN_UM)} um")
        if finger > MOS_FINGER_W_MAX_UM + GRID_TOLERANCE_UM:
            raise DeviceError(f"{label} is above the maximum {_limit(MOS_FINGER_W_MAX_UM)} um")
        if not _on_grid(finger, GRID_UM):
            raise DeviceError(f"{label} is off the {_limit(GRID_UM)} um grid")
        if finger < MOS_CONTACT_FINGER_W_UM - GRID_TOLERANCE_UM and not _on_grid(
            finger, MOS_NARROW_FINGER_STEP_UM
        ):
            raise DeviceError(
                f"{label} is narrower than {_limit(MOS_CONTACT_FINGER_W_UM)} um "
                f"and must then be a multiple of {_limit(MOS_NARROW_FINGER_STEP_UM)} um"
            )

    @property
    def finger_width(self) -> float:
        return round(self.w / self.ng, 3)

    def spice_params(self) -> dict[str, str]:
        return {"w": _um(self.w), "l": _um(self.l), "ng": str(self.ng), "m": str(self.m)}

    def pcell_params(self) -> dict[str, object]:
        return {"w": _um(self.w), "l": _um(self.l), "ng": self.ng, "m": self.m}


@dataclass(frozen=True)
class Nmos(_Mosfet):
    model: ClassVar[str] = "sg13_lv_nmos"
    pcell: ClassVar[str] = "nmos"


@dataclass(frozen=True)
class Pmos(_Mosfet):
    model: ClassVar[str] = "sg13_lv_pmos"
    pcell: ClassVar[str] = "pmos"


# MIM CAPACITOR

@dataclass(frozen=True)
class CapCmim:
    w: float
    l: float
    m: int = 1
    kit: str = KIT

    model: ClassVar[str] = "cap_cmim"
    pcell: ClassVar[str] = "cmim"
    terminals: ClassVar[tuple[str, ...]] = ("plus", "minus")

    def __post_init__(self):
        _check_kit(self)
        _length(self, "w", self.w, CMIM_LW_MIN_UM, CMIM_LW_MAX_UM)
        _length(self, "l", self.l, CMIM_LW_MIN_UM, CMIM_LW_MAX_UM)
        _count(self, "m", self.m, 1)

        if self.capacitance > CMIM_C_MAX_F:
            raise DeviceError(
                f"CapCmim capacitance = {self.capacitance:.4g} F "
                f"(w = {self.w:g} um, l = {self.l:g} um) "
                f"is above the maximum {_limit(CMIM_C_MAX_F)} F"
            )

    @property
    def capacitance(self) -> float:
        """Capacitance of one cell in F, m not applied."""
        area = self.w * self.l * 1e-12
        perimeter = 2 * (self.w + self.l) * 1e-6
        return CMIM_AREA_CAP_F_PER_M2 * area + CMIM_PERIMETER_CAP_F_PER_M * perimeter

    def spice_params(self) -> dict[str, str]:
        return {"w": _um(self.w), "l": _um(self.l), "m": str(self.m)}

    def pcell_params(self) -> dict[str, object]:
        return {"w": _um(self.w), "l": _um(self.l), "m": self.m}


# POLY RESISTOR

@dataclass(frozen=True)
class Rppd:
    w: float
    l: float  # length of one segment
    b: int = 0
    ps: float = 0.18
    m: int = 1
    kit: str = KIT

    model: ClassVar[str] = "rppd"
    pcell: ClassVar[str] = "rppd"
    terminals: ClassVar[tuple[str, ...]] = ("1", "2", "bn")

    def __post_init__(self):
        _check_kit(self)
        _length(self, "w", self.w, RPPD_W_MIN_UM, RPPD_W_MAX_UM)
        _length(self, "l", self.l, RPPD_L_MIN_UM, RPPD_L_MAX_UM)
        _count(self, "b", self.b, 0, RPPD_B_MAX)
        _length(self, "ps", self.ps, RPPD_PS_MIN_UM, RPPD_PS_MAX_UM)
        _count(self, "m", self.m, 1)

        even_bends = self.b > 0 and self.b % 2 == 0
        if even_bends and self.ps >= RPPD_EVEN_BEND_PS_LIMIT_UM - GRID_TOLERANCE_UM:
            raise DeviceError(
                f"Rppd b = {self.b} with ps = {self.ps:g} um is refused, an even "
                f"bend count needs ps below {_limit(RPPD_EVEN_BEND_PS_LIMIT_UM)} um"
            )

    @property
    def leff(self) -> float:
        """Body length in um as the rppd subcircuit computes it."""
        bend = 2 / RPPD_KAPPA * (self.w + RPPD_SUBCKT_DW_UM) + self.ps
        return (self.b + 1) * self.l + bend * self.b

    @property
    def squares(self) -> float:
        return self.leff / (self.w + RPPD_SUBCKT_DW_UM + RPPD_CARD_DW_UM)

    def resistance(self, rsh: float = RPPD_RSH_OHM) -> float:
        """Resistance of one cell in ohm, m not applied."""
        if isinstance(rsh, bool) or not isinstance(rsh, numbers.Real) or not (
            math.isfinite(rsh) and rsh > 0
        ):
            raise DeviceError(f"Rppd rsh = {_shown(rsh)} must be a positive sheet resistance in ohm")
        heads = 2 * RPPD_HEAD_OHM_M / (self.w * 1e-6)
        return rsh * self.squares + heads

    def spice_params(self) -> dict[str, str]:
        return {
            "w": _um(self.w),
            "l": _um(self.l),
            "b": str(self.b),
            "ps": _um(self.ps),
            "m": str(self.m),
        }

    def pcell_params(self) -> dict[str, object]:
        return {"w": _um(self.w), "l": _um(self.l), "b": self.b, "ps": _um(self.ps), "m": self.m}


# BIPOLAR

@dataclass(frozen=True)
class Npn13G2:
    nx: int = 1
    m: int = 1
    kit: str = KIT

    model: ClassVar[str] = "npn13G2"
    pcell: ClassVar[str] = "npn13G2"
    terminals: ClassVar[tuple[str, ...]] = ("c", "b", "e", "bn")

    def __post_init__(self):
        _check_kit(self)
        _count(self, "nx", self.nx, 1, NPN_NX_MAX)
        _count(self, "m", self.m, 1)

    def spice_params(self) -> dict[str, str]:
        return {"Nx": str(self.nx), "le": NPN_EMITTER_LENGTH, "we": NPN_EMITTER_WIDTH, "m": str(self.m)}

    def pcell_params(self) -> dict[str, object]:
        return {"Nx": self.nx, "le": NPN_EMITTER_LENGTH, "we": NPN_EMITTER_WIDTH, "m": self.m}
