import importlib.util
from pathlib import Path

SPICE = Path(__file__).parent.parent / "spice"


def test_committed_bank_netlist_is_what_its_generator_types():
    spec = importlib.util.spec_from_file_location("tiq_bank", SPICE / "tiq_bank.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (SPICE / "tiq_bank.spice").read_text() == generator.netlist()
