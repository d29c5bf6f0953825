import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Binaries that make builds before sign-off (make logic-binaries), with the sources each is built from.
MODEL = ["model/dq_model.sv"]
RTL = "rtl/*.sv"
BINARIES = {
    "build/model/model_tb": MODEL + ["model/model_tb.sv", RTL],
    "build/model/matched_tb": MODEL + ["model/matched_tb.sv"],
    "build/model/pick_tb": MODEL + ["model/pick_tb.sv", "rtl/dq_handover_pkg.sv", "rtl/phase_pick.sv"],
    "build/model/zq_tb": MODEL + ["model/zq_tb.sv", "rtl/zq_cal.sv"],
    "build/model/logic_model_tb": MODEL + ["tb/logic_model_tb.sv", RTL],
}


class NotBuilt(Exception):
    pass


def sources(patterns, root=ROOT):
    found = []
    for pattern in patterns:
        matches = sorted(root.glob(pattern))
        if not matches:
            raise NotBuilt(f"no source matches {pattern}")
        found += matches
    return found


def binary(name, patterns=None, root=ROOT):
    """The built file, which must exist and be newer than every source it is built from."""
    patterns = BINARIES[name] if patterns is None else patterns
    path = root / name
    if not path.is_file():
        raise NotBuilt(f"{name} is missing; make logic-binaries builds it")
    built_at = path.stat().st_mtime
    for source in sources(patterns, root):
        if source.stat().st_mtime > built_at:
            raise NotBuilt(f"{name} is older than {source.relative_to(root)}; make logic-binaries rebuilds it")
    return path
