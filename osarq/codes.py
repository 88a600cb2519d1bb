# ------------------------------------------------------------------------------
# codes.py    DCO and TDC code buses as node names and bits
# ------------------------------------------------------------------------------

WIDTHS = {"coarse": 6, "bias": 3, "res": 10}
TDC_BITS = 40

# calibration start codes, the logic's reset values: strongest gate bias and
# resistor code
START_BIAS = 7
START_RES = 1023

# resistor code of every step-1 trial, below the top, where the tank is
# current limited (RES_STEP1 of amp_cal)
STEP1_RES = 840

# differential peak target of the amplitude loop over VDD, set by the peak
# detector's replica divider
SWING_TARGET_K = 0.6


def bus(name, width):
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


def fine_bits(code):
    """10-bit fine code as the thermometer (31) and binary (5) lines, MSB first."""
    if not 0 <= code <= 1023:
        raise ValueError(f"fine code {code} out of range")
    upper, lower = code >> 5, code & 31
    thermometer = {f"fine_t{k}": int(upper > k) for k in range(31)}
    binary = {f"fine_b{k}": (lower >> k) & 1 for k in range(5)}
    return {**thermometer, **binary}


def dco_bits(coarse, fine, bias, res):
    bits = fine_bits(fine)
    for name, value in (("coarse", coarse), ("bias", bias), ("res", res)):
        width = WIDTHS[name]
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{name} code {value} out of range")
        bits.update({f"{name}{k}": (value >> k) & 1 for k in range(width)})
    return bits


def dco_ports():
    return (bus("coarse", 6) + bus("fine_t", 31) + bus("fine_b", 5) + bus("bias", 3) + bus("res", 10))


def static_drivers(bits, vdd, prefix="vc"):
    """Each code line driven from a DC level through 1 kohm, a stand-in for a logic output."""
    lines = []
    for node, value in bits.items():
        lines.append(f"{prefix}_{node} {node}_s 0 {vdd if value else 0}")
        lines.append(f"r{prefix}_{node} {node}_s {node} 1k")
    return lines


def thermometer_count(levels, threshold):
    """Number of bits above threshold; a thermometer word is read bubble-tolerant, as the logic does."""
    return int(sum(1 for level in levels if level > threshold))
