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
