import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STAGE = "netlist/scamp.sp"
BENCH = "bench/stab.sp"
GROUND = {"vss": "0"}                        # the bench ties the stage's VSS to node 0
BREAKS = ("vbxp", "vbxn", "vxp", "vxn")      # 0 V sources in series with the OTA's pins


# ---- DECK READING
def cards(root, name):
    path = Path(root) / name
    if not path.is_file():
        raise FileNotFoundError(f"{path}: deck not found")
    joined = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].split(" $ ")[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise ValueError(f"{path}: continuation line before any card")
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)
    out = []
    for card in joined:
        if card.split()[0] in (".include", ".inc"):
            out += cards(root, card.split(None, 1)[1].strip("'\" "))
        else:
            out.append(card)
    return out


def circuit(deck, subckt=None):
    """(ports, {instance: (subcircuit, nodes)}, {element: tokens}) at the top
    level of the deck, or inside the subcircuit named."""
    ports, instances, elements = None, {}, {}
    stack, control = [], False
    for card in deck:
        tokens = card.split()
        if tokens[0] == ".control":
            control = True
        elif tokens[0] == ".endc":
            control = False
        elif control:
            continue
        elif tokens[0] == ".subckt":
            stack.append(tokens[1])
            if tokens[1] == subckt:
                ports = [t for t in tokens[2:] if "=" not in t and t != "params:"]
        elif tokens[0] == ".ends":
            stack.pop()
        elif (stack[-1] if stack else None) != subckt or tokens[0].startswith("."):
            continue
        elif tokens[0].startswith("x"):
            words = [t for t in tokens if "=" not in t and t != "params:"]
            if len(words) < 3:
                raise ValueError(f"instance card without nodes or subcircuit: {card}")
            instances[words[0]] = (words[-1], words[1:-1])
        else:
            elements[tokens[0]] = tokens
    if subckt is not None and ports is None:
        raise ValueError(f"subcircuit {subckt} not found")
    return ports, instances, elements


# ---- WIRING COMPARISON
def break_map(instances, elements, stage_nets):
    """{bench-only node: net it breaks} from the 0 V break sources."""
    mapping = {}
    for name in BREAKS:
        if name not in elements:
            raise ValueError(f"break source {name} not in the bench")
        tokens = elements[name]
        value = tokens[4] if len(tokens) > 4 and tokens[3] == "dc" else tokens[3]
        if float(value) != 0.0:
            raise ValueError(f"break source {name} is not 0 V: {' '.join(tokens)}")
        on_stage = [n for n in tokens[1:3] if n in stage_nets]
        if len(on_stage) != 1:
            raise ValueError(f"break source {name} does not sit between a net of the stage "
                             f"and a bench-only node: {' '.join(tokens[1:3])}")
        inner = tokens[2] if tokens[1] == on_stage[0] else tokens[1]
        pins = sum(nodes.count(inner) for _, nodes in instances.values())
        if pins != 1:
            raise ValueError(f"bench-only node {inner} of {name} is on {pins} block pins, not one")
        mapping[inner] = on_stage[0]
    return mapping


def stage_instances(root):
    _, stage, _ = circuit(cards(root, STAGE), "scamp")
    return {k: (s, [GROUND.get(n, n) for n in nodes]) for k, (s, nodes) in stage.items()}


def nets(instances):
    return {n for _, nodes in instances.values() for n in nodes}


def wiring_differences(root=ROOT):
    stage = stage_instances(root)
    _, bench, elements = circuit(cards(root, BENCH))
    mapping = break_map(bench, elements, nets(stage))
    bench = {k: (s, [mapping.get(n, n) for n in nodes]) for k, (s, nodes) in bench.items()}

    differences = [f"{k}: in the stage, not in the bench" for k in sorted(stage.keys() - bench.keys())]
    differences += [f"{k}: in the bench, not in the stage" for k in sorted(bench.keys() - stage.keys())]
    for k in sorted(stage.keys() & bench.keys()):
        if stage[k] != bench[k]:
            differences.append(f"{k}: stage {stage[k][1]} {stage[k][0]}, bench {bench[k][1]} {bench[k][0]}")
    return differences


def copy_tree(tmp_path):
    for folder in ("bench", "netlist"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {path}"
    path.write_text(text.replace(old, new))


# ---- TESTS
def test_stab_wires_the_stage_as_scamp():
    assert wiring_differences() == []


def test_breaks_are_at_the_ota_pins():
    _, bench, elements = circuit(cards(ROOT, BENCH))
    mapping = break_map(bench, elements, nets(stage_instances(ROOT)))
    assert sorted(mapping.values()) == ["outn", "outp", "xn", "xp"]
    assert all(k in bench["xota"][1] for k in mapping)


@pytest.mark.parametrize("old, new, instance", [
    ("vdd 0 oxn oxp oap", "vdd 0 oxp oxn oap", "xota"),
    ("vcm vbcm p1 p1b p2 p2b", "vcm vbcm p1b p1 p2 p2b", "xcmfb")])
def test_swapped_pair_is_caught(tmp_path, old, new, instance):
    root = copy_tree(tmp_path)
    edit(root / "bench/stage_held.sp", old, new)
    differences = wiring_differences(root)
    assert len(differences) == 1 and differences[0].startswith(f"{instance}:")


def test_switch_added_to_the_stage_is_caught(tmp_path):
    root = copy_tree(tmp_path)
    edit(root / STAGE, ".ends scamp", "XRST OUTP OUTN P1 P1B VDD VSS tg\n.ends scamp")
    assert wiring_differences(root) == ["xrst: in the stage, not in the bench"]


def test_block_moved_behind_a_break_is_caught(tmp_path):
    root = copy_tree(tmp_path)
    edit(root / "bench/stage_held.sp", "XCMFB vdd 0 outp", "XCMFB vdd 0 oap")
    with pytest.raises(ValueError, match="oap of vxp is on 2 block pins"):
        wiring_differences(root)


@pytest.mark.parametrize("name", ["bench/stage_held.sp", STAGE])
def test_missing_file_fails(tmp_path, name):
    root = copy_tree(tmp_path)
    (root / name).unlink()
    with pytest.raises(FileNotFoundError, match=Path(name).name):
        wiring_differences(root)
