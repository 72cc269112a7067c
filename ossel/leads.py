import re
from pathlib import Path

# relative to the project's root; `make layout` writes both
LEAD_FILE = Path("build/layout/ossel_leads.spice")
CORE_GDS = Path("build/layout/ossel_core.gds")
# how circuit/ossel_mixer.spice includes the lead file, relative to circuit/
LEAD_INCLUDE = ".include ../build/layout/ossel_leads.spice"


class LeadFileError(RuntimeError):
    pass


def check_lead_file(root):
    """The lead file under root; LeadFileError if it or the core's GDS is missing, or it is older than the GDS."""
    leads, gds = Path(root) / LEAD_FILE, Path(root) / CORE_GDS
    if not gds.is_file():
        raise LeadFileError(f"{gds} is missing, so the lead file cannot be checked against it: run make layout")
    if not leads.is_file():
        raise LeadFileError(f"the lead file {leads} is missing: run make layout, which writes it with the core")
    if leads.stat().st_mtime_ns < gds.stat().st_mtime_ns:
        raise LeadFileError(f"the lead file {leads} is older than {gds}, so it may be another layout's: "
                            "run make layout")
    return leads


# a line coil of circuit/ossel_mixer.spice with the ladder value and the drawn leads it is shortened by
_COIL = re.compile(r"^(x\w+)\s.*\bossel_coil\s+l=([\d.]+)n\b.*\$\s*([\d.]+) nH less ([\d.+ ]+) pH of drawn leads "
                   r"\(([\w, ]+)\)\s*$")
_PARAM = re.compile(r"^\.param\s+(l_\w+)\s*=\s*(\S+)\s*$")


def shortened_coils(text):
    """{coil: (value nH, ladder nH, [(lead, pH as typed)])} of every coil whose comment names its drawn leads.

    A comment that names the drawn leads in another form raises LeadFileError.
    """
    found = {}
    for line in text.splitlines():
        if "ossel_coil" not in line or "drawn leads" not in line:
            continue
        match = _COIL.match(line.strip())
        if match is None:
            raise LeadFileError(f"a coil's lead comment cannot be read: {line.strip()}")
        name, value, ladder, typed, names = match.groups()
        figures = [float(part) for part in typed.split("+")]
        leads = [part.strip() for part in names.split(",")]
        if len(figures) != len(leads):
            raise LeadFileError(f"{name} lists {len(leads)} leads and {len(figures)} figures")
        found[name] = (float(value), float(ladder), list(zip(leads, figures)))
    return found


def lead_values(text):
    """{lead parameter: henry} of a generated lead file; a .param line that is no number raises LeadFileError."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(".param"):
            continue
        match = _PARAM.match(line.strip())
        if match is None:
            raise LeadFileError(f"a lead file line cannot be read: {line.strip()}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise LeadFileError(f"a lead's value is no number: {line.strip()}") from None
    return found


def coil_mismatches(mixer_text, lead_text, resolution_nh=0.0001):
    """Where a coil is not its ladder value less the leads in series with it, or a typed lead is not the drawn one.

    resolution_nh: the coil values are typed to 0.1 pH, the lead figures to 0.01 pH.
    """
    drawn = lead_values(lead_text)
    problems = []
    for coil, (value, ladder, leads) in shortened_coils(mixer_text).items():
        for lead, typed in leads:
            if lead not in drawn:
                problems.append(f"{coil}: {lead} is not in the lead file")
            elif abs(drawn[lead] * 1e12 - typed) > 0.006:
                problems.append(f"{coil}: {lead} is typed as {typed} pH, drawn {drawn[lead] * 1e12:.2f} pH")
        wanted = ladder - sum(drawn.get(lead, typed * 1e-12) * 1e9 for lead, typed in leads)
        if abs(value - wanted) > resolution_nh / 2 + 1e-9:
            problems.append(f"{coil}: {value} nH against {wanted:.4f} nH, the ladder's {ladder} nH less its drawn leads")
    return problems
