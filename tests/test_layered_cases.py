# ============================================================================
# test_layered_cases.py  Case files of any stack, and their errors
# ============================================================================

import pytest

from wireladder.solver.cases import LINES, CaseError, load_case

BURIED = '''
[[layer]]
name         = "upper"
thickness_um = 1.5
eps          = 4.1

[[layer]]
name         = "oxide"
thickness_um = 2.0
eps          = 3.9
'''


def variant(tmp_path, edits, source="paper_coplanar"):
    text = (LINES / f"{source}.toml").read_text()
    for old, new in edits:
        assert old in text, f"'{old}' is not in {source}.toml"
        text = text.replace(old, new, 1)
    path = tmp_path / "variant.toml"
    path.write_text(text)
    return path


def buried(tmp_path, extra=()):
    # Signal inside the oxide under a 1.5 um layer, return on the surface
    return variant(tmp_path, [('[[layer]]\nname         = "oxide"\nthickness_um = 2.0\neps          = 3.9'
                               '         # SiO2, as in the paper cases\n', BURIED.lstrip()),
                              ('name         = "signal"\n', 'name         = "signal"\non           = "oxide"\n'),
                              *extra])


# ----------------------------------------------------------------------------
# Stacks read into layers
# ----------------------------------------------------------------------------

def test_coplanar_case():
    case = load_case("paper_coplanar")
    assert [layer.name for layer in case.stack.layers] == ["oxide", "silicon"]
    assert not case.stack.ground
    assert case.coplanar and case.signals == ("signal",)
    assert case.stack.silicon_conductivity == pytest.approx(1e4, rel=1e-12)
    assert case.stack.depth == pytest.approx(502e-6, rel=1e-12)
    signal, back = case.conductors
    assert back.left - signal.right == pytest.approx(8e-6, rel=1e-12)
    assert signal.interface == back.interface == 0


def test_first_release_form_reads_into_layers():
    case = load_case("paper_pair")
    assert case.stack.ground and not case.coplanar
    assert [(layer.name, layer.thickness) for layer in case.stack.layers] == [("oxide", 3e-6), ("silicon", 300e-6)]
    assert case.stack.layers[0].conductivity == 0.0


def test_conductor_on_a_buried_interface(tmp_path):
    case = load_case(buried(tmp_path))
    signal, back = case.conductors
    assert (signal.interface, back.interface) == (1, 0)
    assert case.stack.interface(signal.interface) == pytest.approx(1.5e-6, rel=1e-12)
    assert case.stack.oxide_thickness == pytest.approx(3.5e-6, rel=1e-12)
    with pytest.raises(CaseError, match="no single oxide permittivity"):
        case.stack.oxide_permittivity


def test_strips_on_two_interfaces_may_cross(tmp_path):
    # The return on the surface above the buried signal is no overlap
    path = buried(tmp_path, [("left_um      = 12.0", "left_um      = 1.0")])
    assert load_case(path).conductors[1].left == pytest.approx(1e-6, rel=1e-12)


# ----------------------------------------------------------------------------
# Errors, each naming the key and the file
# ----------------------------------------------------------------------------

ERRORS = [
    ('below = "air"\n', "", "stack.below"),
    ('below = "air"', 'below = "floor"', "stack.below"),
    ('below = "air"', 'below = "air"\nsilicon_um = 500.0', "stack.silicon_um"),
    ("thickness_um = 500.0\n", "", "layer[1].thickness_um"),
    ("thickness_um = 500.0", "thickness_um = -500.0", "layer 'silicon'.thickness_um"),
    ("thickness_um = 2.0", 'thickness_um = "2"', "layer 'oxide'.thickness_um"),
    ("eps          = 11.9", "eps          = 0.9", "layer 'silicon'.eps"),
    ("ohm_cm       = 0.01\n", "", "layer 'silicon'.ohm_cm"),
    ("ohm_cm       = 0.01", "ohm_cm       = -0.01", "layer 'silicon'.ohm_cm"),
    ("ohm_cm       = 0.01", "ohm_cm       = 0.01\nsigma        = 1.0", "layer[1].sigma"),
    ('name         = "silicon"', 'name         = "substrate"', "layer 'substrate'.name"),
    ('name         = "oxide"', 'name         = "silicon"', "layer 'silicon'.name"),
    ('name         = "silicon"', 'name         = "oxide"', "layer 'oxide'.name"),
    ('name         = "return"', 'name         = "back"', "stack.below"),
    ('name         = "signal"\n', 'name         = "signal"\non           = "nitride"\n', "conductor 'signal'.on"),
    ('name         = "signal"\n', 'name         = "signal"\non           = 3\n', "conductor 'signal'.on"),
    ("left_um      = 12.0", "left_um      = 3.0", "conductor 'return'.left_um"),
]


@pytest.mark.parametrize("old, new, key", ERRORS)
def test_layered_error_names_key_and_file(tmp_path, old, new, key):
    path = variant(tmp_path, [(old, new)])
    with pytest.raises(CaseError) as error:
        load_case(path)
    assert key in str(error.value)
    assert str(path) in str(error.value)


def test_thick_strip_through_the_layer_above(tmp_path):
    path = buried(tmp_path, [("thickness_um = 1.0", "thickness_um = 1.5")])
    with pytest.raises(CaseError, match=r"conductor 'signal'\.thickness_um.*'upper'"):
        load_case(path)


def test_return_without_a_signal(tmp_path):
    text = (LINES / "paper_coplanar.toml").read_text()
    start = text.index("[[conductor]]")
    end = text.index("[[conductor]]", start + 1)
    path = tmp_path / "variant.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(CaseError, match="'conductor 'return'.name' is the return of a case with no signal"):
        load_case(path)


def test_missing_layers(tmp_path):
    text = (LINES / "paper_coplanar.toml").read_text()
    path = tmp_path / "variant.toml"
    path.write_text(text.replace("[[layer]]", "[[layers]]"))
    with pytest.raises(CaseError, match="'layers' is not a known table"):
        load_case(path)


def test_ground_plane_with_a_return(tmp_path):
    # A return over a ground plane is allowed, its loop is still defined
    case = load_case(variant(tmp_path, [('below = "air"', 'below = "ground"')]))
    assert case.stack.ground and case.coplanar
