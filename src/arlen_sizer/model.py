# ----------------------------------------------------------------------------
# model.py
# Equation model of the low-gm OTA from device tables
# ----------------------------------------------------------------------------

from dataclasses import dataclass


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    vdd: float
    cap: str = "typ"


@dataclass(frozen=True)
class Prediction:
    corner: Corner
    gm: float
    tau: float
    noise: float
    inn_current: float
    offset: float


def predict(point, tables, corner):
    raise ModelError("the equation model is not written yet")


def offset_sigma(point, tables, corner):
    raise ModelError("the equation model is not written yet")


def unit_current(tables, corner, device, vgs, vds):
    table = tables.table(device, corner.process, round(corner.temperature))
    return table.value("id", 0.5e-6, 0.5e-6, vgs, vds)
