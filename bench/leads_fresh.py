import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ossel.leads import LeadFileError, check_lead_file  # noqa: E402

# the post of a deck bench that has no other: signoff runs it in the root of the project whose lead
# file the deck included, and it prints no figure
if __name__ == "__main__":
    try:
        check_lead_file(Path.cwd())
    except LeadFileError as error:
        sys.exit(f"leads_fresh.py: {error}")
