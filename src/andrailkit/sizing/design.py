from dataclasses import dataclass, replace

LV_N, LV_P, HV_N, HV_P = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"
MOS = (LV_N, LV_P, HV_P, HV_N)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float              # um per finger, or of the plate or body
    l: float              # um
    ng: int = 1
    group: str = ""
    role: str = ""

    @property
    def width(self):
        return self.w * self.ng

    @property
    def aspect(self):
        return self.width / self.l


@dataclass(frozen=True)
class Currents:
    """Branch currents as multiples of the bias current I_B, and the load."""
    clamp: float = 1.0          # M5 and M6, sunk by M13 and M14
    control: float = 1.0        # M7, sunk by M11 and M12
    shifter: float = 2.0        # M10 into M9
    load_max: float = 500e-6


# first sizes; w is per finger
DEVICES = (
    # CTAT bias
    Device("M1", HV_P, 2.0, 0.5, 1, "CTAT bias", "replica of M5, diode with M4"),
    Device("M2", HV_P, 10.0, 0.5, 4, "CTAT bias", "replica of M7, source on M3's drain"),
    Device("M3", LV_P, 0.5, 4.0, 1, "CTAT bias", "triode device that sets I_B, well on VDD"),
    Device("M4", HV_P, 10.0, 0.5, 4, "CTAT bias", "composite partner of M1, replica of M6"),
    Device("M15", LV_N, 4.0, 4.0, 1, "CTAT bias", "sink of the M1 branch"),
    Device("M16", LV_N, 8.0, 4.0, 2, "CTAT bias", "cascode of M15"),
    Device("M17", LV_N, 4.0, 4.0, 1, "CTAT bias", "sink of the M2 branch"),
    Device("M18", LV_N, 8.0, 4.0, 2, "CTAT bias", "cascode of M17"),
    # bias start-up
    Device("M20", LV_N, 0.5, 1.0, 1, "bias start-up", "pulls the bias net while C1 charges"),
    Device("M21", LV_N, 0.5, 1.0, 1, "bias start-up", "charges C1 once the bias runs, gate on VBN"),
    # output clamp
    Device("M5", HV_P, 6.0, 0.5, 1, "output clamp", "diode with M6, sets VC1 = VDD - VSG5"),
    Device("M6", HV_P, 10.0, 0.5, 4, "output clamp", "composite partner of M5"),
    Device("M7", HV_P, 10.0, 0.5, 4, "output clamp", "gate on the filter node, source at VOUT, own well at VOUT"),
    # level shifter
    Device("M9", LV_P, 10.0, 2.0, 2, "level shifter", "source follower to M8's gate, own well at its source"),
    Device("M10", HV_P, 6.0, 0.5, 2, "level shifter", "current source of M9, mirrors M5"),
    # current sinks
    Device("M11", LV_N, 4.0, 4.0, 1, "current sinks", "sink of M7"),
    Device("M12", LV_N, 8.0, 4.0, 4, "current sinks", "cascode of M11"),
    Device("M13", LV_N, 4.0, 4.0, 1, "current sinks", "sink of M5 and M6"),
    Device("M14", LV_N, 8.0, 4.0, 4, "current sinks", "cascode of M13"),
    # pass device
    Device("M8", LV_P, 5.0, 0.2, 40, "pass device", "carries the load"),
    # low-pass filter
    *(Device(f"MR{index}", LV_P, 0.15, 4.0, 1, "low-pass filter",
             "pseudo-resistor unit, gate on its end towards VC1, in the string's n-well on VC1") for index in range(1, 6)),
    Device("MC", "cap_cmim", 52.0, 52.0, 1, "low-pass filter", "filter capacitor on VC2"),
    # filter start-up
    Device("M22", LV_N, 0.15, 4.0, 1, "filter start-up", "charges C2 once the bias runs, gate on VBN"),
    *(Device(f"M{index}", LV_P, 1.0, 0.13, 1, "filter start-up", "inverter PMOS")
      for index in (23, 25, 27)),
    *(Device(f"M{index}", LV_N, 0.5, 0.13, 1, "filter start-up", "inverter NMOS")
      for index in (24, 26, 28)),
    Device("M29", HV_N, 0.45, 0.45, 1, "filter start-up",
           "precharge switch from VC1 to VC2, drain on VC2, gate at VDD during the pulse"),
    Device("M30", HV_P, 1.0, 0.45, 1, "filter start-up",
           "precharge switch beside M29, gate at 0 V during the pulse, in the string's n-well on VC1"),
    Device("C2", "cap_cmim", 26.0, 26.0, 1, "filter start-up", "pulse capacitor"),
    Device("C1", "cap_cmim", 8.0, 8.0, 1, "bias start-up", "start-up capacitor"),
    # compensation
    Device("RM", "rppd", 0.5, 13.5, 1, "compensation", "Miller resistor, from D7 to CM"),
    Device("CM", "cap_cmim", 46.0, 46.0, 1, "compensation", "Miller capacitor, from RM to VOUT"),
    Device("CC", "cap_cmim", 41.0, 41.0, 1, "compensation",
           "cascode compensation capacitor, from VOUT to the source of M12"),
    # bleeder: 3.5 units of the M17 over M18 reference on VBN
    Device("MB1", LV_N, 7.0, 4.0, 2, "bleeder", "bottom of the bleeder on VOUT"),
    Device("MB2", LV_N, 8.0, 4.0, 7, "bleeder", "cascode of MB1, drain on VOUT"),
    # load-step detector
    Device("MD1", HV_P, 10.0, 0.5, 4, "load-step detector", "replica of M7 on VC2 and VOUT, drain on GX"),
    Device("MD2", HV_N, 0.5, 4.0, 12, "load-step detector", "held mirror on GX, gate on GH"),
    Device("MD3", HV_N, 0.5, 4.0, 1, "load-step detector", "diode of the held mirror, on DX"),
    Device("MD4", LV_P, 0.3, 2.0, 1, "load-step detector", "level shift from GX down to DX, diode"),
    Device("MD5", LV_P, 0.15, 10.0, 1, "load-step detector",
           "slow path from DX to GH, gate and well on DX"),
    Device("CH", "cap_cmim", 16.0, 16.0, 1, "load-step detector", "hold capacitor on GH"),
    Device("MD6", HV_N, 0.45, 0.45, 1, "load-step detector",
           "precharge switch from DX to GH, gate at VDD during the filter start-up pulse"),
    # load-step pull-down
    Device("MF1", HV_P, 2.0, 0.45, 1, "load-step pull-down", "inverter from VDD, gate on GX"),
    Device("MF2", LV_N, 4.0, 1.0, 1, "load-step pull-down",
           "sinks the inverter's rest leakage, gate on VBN"),
    Device("MF3", LV_N, 0.15, 1.0, 1, "load-step pull-down", "diode of the pull-down"),
    Device("MF4", LV_N, 3.0, 0.5, 1, "load-step pull-down", "pull-down from D7 into the bucket"),
    Device("MF5", LV_N, 2.0, 0.25, 1, "load-step pull-down",
           "holds the pull-down off while the bucket is charged"),
    Device("MF6", LV_N, 0.5, 4.0, 1, "load-step pull-down", "empties the bucket, gate on VBN"),
    Device("MF7", LV_N, 0.5, 2.0, 1, "load-step pull-down",
           "empties the bucket while the pull-down is on"),
    Device("CK", "cap_cmim", 26.0, 26.0, 1, "load-step pull-down", "bucket on the pull-down's source"),
)

CURRENTS = Currents()

# The paper takes M3's well to M19's drain. As drawn that pulls the well 0.65 to 0.84 V below
# M3's source and forward-biases the junction, so M3's well is on VDD and M19 is left out; the
# sizing code still runs this device once per corner to show what it would do.
M19_OPTION = Device("M19", LV_N, 0.15, 8.0, 1, "CTAT bias", "small current out of M3's well")

# The pulse that the filter start-up must deliver once VDD has reached 1.2 V: M29's gate at
# VDD and M30's at 0 V for at least this long, then both turned off within the edge. The
# switch budget is simulated with exactly this pulse, so the pulse generator is held to it.
PULSE_WIDTH = 20e-6
PULSE_EDGE = 1e-9

# the bias current aimed at when M3 is sized, and the dropout aimed at when M5 is sized
BIAS_TARGET = 0.5e-6
DROPOUT_TARGET = 0.095


def table(devices=DEVICES):
    return {device.name: device for device in devices}


def with_size(devices, name, **changes):
    """The device table with one device resized."""
    found = False
    result = []
    for device in devices:
        if device.name == name:
            device, found = replace(device, **changes), True
        result.append(device)
    if not found:
        raise ValueError(f"device {name!r} is not in the table")
    return tuple(result)


def composite_aspect(top, bottom):
    """W/L of two stacked devices with one gate, in weak inversion."""
    return top.aspect * bottom.aspect / (top.aspect + bottom.aspect)
