"""Noise figures from ngspice .noise summaries (the plot that `print all` writes after a noise analysis)."""
import math
import re

# an instance's parts: the summary key is onoise_total_<instance>_<part>; PSP and r3_cmc instances
# end in one of these model suffixes, and their printed totals are not the sum of their parts
_INSTANCE = re.compile(r"^onoise_total_(.+?\.(?:nsg13_lv_nmos|nsg13_lv_pmos|nsg13_hv_nmos|nsg13_hv_pmos|nr1|r1))_(.+)$")


def parse_summary(lines):
    """Map each `name = value` line of a .noise summary to a float."""
    out = {}
    for line in lines:
        if "=" not in line:
            continue
        name, _, val = line.partition("=")
        try:
            out[name.strip()] = float(val.split()[0])
        except (ValueError, IndexError):
            continue
    return out


def instance_power(summary):
    """Output noise power (V^2 or A^2 over the analysis band) of each instance: the sum of the squares of its
    parts, as the summary's per-instance totals do not add up to the overall onoise_total."""
    power = {}
    for key, val in summary.items():
        m = _INSTANCE.match(key)
        if m:
            power[m.group(1)] = power.get(m.group(1), 0.0) + val * val
    return power


def share_density(summary, contains, bandwidth_hz):
    """Average spectral density over the band, per root hertz, of the output noise due to the instances whose
    names contain `contains` (the square root of the sum of their parts' powers over the bandwidth)."""
    power = sum(p for name, p in instance_power(summary).items() if contains in name)
    return math.sqrt(power / bandwidth_hz)


def total_density(summary, bandwidth_hz):
    """Average spectral density over the band of the whole output noise (onoise_total)."""
    return summary["onoise_total"] / math.sqrt(bandwidth_hz)
