import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_trimdac_netlist_matches_its_generator():
    path = os.path.join(ROOT, "spice", "gen_trimdac.py")
    spec = importlib.util.spec_from_file_location("gen_trimdac", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    with open(os.path.join(ROOT, "spice", "ldo_trimdac.spice")) as stream:
        assert stream.read() == module.netlist()
