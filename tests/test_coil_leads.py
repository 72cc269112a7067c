import pytest

from conftest import CASES, ROOT
from ossel.leads import LEAD_FILE, LeadFileError, check_lead_file, coil_mismatches, lead_values, shortened_coils

MIXER = ROOT / "circuit" / "ossel_mixer.spice"
# leads with no coil in series: the three ports' leads end at the 50 ohm ports, and the IFM lead
# joins Lif1, Lifdc and Lif2 to Cif, so it shortens none of them (circuit/ossel_mixer.spice)
NO_COIL = {"l_rf", "l_lo", "l_if", "l_ifm"}


def test_reader_on_a_typed_case():
    coils = shortened_coils((CASES / "leads" / "coils.spice").read_text())
    assert coils == {"xla": (0.2, 0.25, [("l_a1", 25.0), ("l_a2", 25.0)]), "xlb": (1.5, 1.5, [("l_b1", 0.0)])}
    assert lead_values((CASES / "leads" / "coils_leads.spice").read_text()) == {
        "l_a1": 2.5e-11, "l_a2": 2.5e-11, "l_b1": 0.0, "l_port": 1e-12}
    assert coil_mismatches((CASES / "leads" / "coils.spice").read_text(),
                           (CASES / "leads" / "coils_leads.spice").read_text()) == []


def test_a_longer_lead_is_a_mismatch():
    leads = (CASES / "leads" / "coils_leads.spice").read_text().replace("l_a2=2.5e-11", "l_a2=9.7e-11")
    problems = coil_mismatches((CASES / "leads" / "coils.spice").read_text(), leads)
    assert len(problems) == 2
    assert "l_a2 is typed as 25.0 pH, drawn 97.00 pH" in problems[0]
    assert "xla: 0.2 nH against 0.1280 nH" in problems[1]


def test_a_coil_not_retuned_is_a_mismatch():
    mixer = (CASES / "leads" / "coils.spice").read_text().replace("l=0.2000n", "l=0.2500n")
    problems = coil_mismatches(mixer, (CASES / "leads" / "coils_leads.spice").read_text())
    assert problems == ["xla: 0.25 nH against 0.2000 nH, the ladder's 0.25 nH less its drawn leads"]


def test_a_lead_missing_from_the_file():
    leads = (CASES / "leads" / "coils_leads.spice").read_text().replace(".param l_b1=0\n", "")
    problems = coil_mismatches((CASES / "leads" / "coils.spice").read_text(), leads)
    assert problems == ["xlb: l_b1 is not in the lead file"]


@pytest.mark.parametrize("line", [
    "xla A1 A2 ossel_coil l=0.2000n $ 0.250 nH less 25.00 pH and 25.00 pH of drawn leads (l_a1, l_a2)",
    "xla A1 A2 ossel_coil l=0.2000n $ 0.250 nH less 25.00 + 25.00 pH of drawn leads (l_a1)",
])
def test_garbled_coil_comment(line):
    with pytest.raises(LeadFileError):
        shortened_coils(line + "\n")


def test_garbled_lead_file():
    with pytest.raises(LeadFileError):
        lead_values(".param l_a1=two\n")
    with pytest.raises(LeadFileError):
        lead_values(".param l_a1 2.5e-11\n")


def test_mixer_coils_are_the_ladder_less_the_drawn_leads():
    """The line, high-pass and IF coils of the mixer against the lead file of the core as now drawn (make layout)."""
    try:
        leads = check_lead_file(ROOT)
    except LeadFileError as error:
        pytest.fail(f"{error}: make test builds the layout first")
    mixer, lead_text = MIXER.read_text(), leads.read_text()
    assert coil_mismatches(mixer, lead_text) == []
    listed = {lead for _, _, pairs in shortened_coils(mixer).values() for lead, _ in pairs}
    assert set(lead_values(lead_text)) - listed == NO_COIL, f"a lead of {LEAD_FILE} is in series with no coil's comment"
