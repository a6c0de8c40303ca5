import re

import pytest

from siktafold import sizes
from siktafold.errors import SizesError
from siktafold.topologies import fc_ota

COMMITTED = "designs/fc_ota/sizes.toml"


def committed_text(root):
    return (root / COMMITTED).read_text()


def edit_device(text, device, field, value):
    """Change one field of one device table in a sizes text."""
    pattern = re.compile(rf"(\[device\.{device}\][^\[]*?^{field} = )[^\n]*", re.S | re.M)
    changed, count = pattern.subn(rf"\g<1>{value}", text)
    assert count == 1, (device, field)
    return changed


def load_text(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return sizes.load(path, fc_ota)


def test_committed_sizes_load(root):
    table = sizes.load(root / COMMITTED, fc_ota)
    assert set(table) == {entry.name for entry in fc_ota.DEVICES}
    for size in table.values():
        assert size.w == pytest.approx(size.finger_width * size.fingers)


def test_missing_file(tmp_path):
    with pytest.raises(SizesError, match="no such sizes file"):
        sizes.load(tmp_path / "absent.toml", fc_ota)


def test_garbled_file(tmp_path):
    with pytest.raises(SizesError, match="not a readable TOML"):
        load_text(tmp_path, "cell = \"fc_ota\"\n[device.MIN1\nw = 1\n")


def test_missing_group_is_named(root, tmp_path):
    text = committed_text(root)
    for device in ("MNM1", "MNM2"):
        text = re.sub(rf"\[device\.{device}\][^\[]*", "", text, flags=re.S)
    with pytest.raises(SizesError, match="group 'mirror' is missing"):
        load_text(tmp_path, text)


def test_missing_field_is_named(root, tmp_path):
    text = re.sub(r"(\[device\.MTAIL\][^\[]*?)^l = [^\n]*\n", r"\1", committed_text(root),
                  flags=re.S | re.M)
    with pytest.raises(SizesError, match=r"device\.MTAIL\.l is missing"):
        load_text(tmp_path, text)


@pytest.mark.parametrize("finger_width, fingers, accepted", [
    (0.29, 1, False), (0.30, 1, True),
    (10.0, 1, True), (10.01, 1, False),
])
def test_finger_width_bounds(root, tmp_path, finger_width, fingers, accepted):
    text = edit_device(committed_text(root), "MB8", "finger_width", finger_width)
    text = edit_device(text, "MB8", "w", round(finger_width * fingers, 4))
    if accepted:
        assert load_text(tmp_path, text)["MB8"].finger_width == pytest.approx(finger_width)
    else:
        with pytest.raises(SizesError, match=r"device\.MB8\.finger_width .* outside"):
            load_text(tmp_path, text)


def test_off_grid(root, tmp_path):
    text = edit_device(committed_text(root), "MB8", "finger_width", 0.425)
    text = edit_device(text, "MB8", "w", 0.425)
    with pytest.raises(SizesError, match="off the 10 nm grid"):
        load_text(tmp_path, text)


def test_total_width_must_match_fingers(root, tmp_path):
    text = edit_device(committed_text(root), "MTAIL", "w", 81)
    with pytest.raises(SizesError, match=r"device\.MTAIL\.w"):
        load_text(tmp_path, text)


@pytest.mark.parametrize("value", ["\"wide\"", "nan", "-4.0", "true"])
def test_bad_numbers(root, tmp_path, value):
    text = edit_device(committed_text(root), "MTAIL", "l", value)
    with pytest.raises(SizesError, match=r"device\.MTAIL\.l"):
        load_text(tmp_path, text)


def test_matched_pair_must_agree(root, tmp_path):
    text = edit_device(committed_text(root), "MIN2", "l", 1.2)
    with pytest.raises(SizesError, match=r"device\.MIN2 must equal device\.MIN1"):
        load_text(tmp_path, text)


def test_reference_must_share_length(root, tmp_path):
    text = edit_device(committed_text(root), "MB1", "l", 1.2)
    for device in ("MB2", "MB4"):
        text = edit_device(text, device, "l", 1.2)
    with pytest.raises(SizesError, match=r"device\.MTAIL must have the length and finger width"):
        load_text(tmp_path, text)


def test_unknown_device(root, tmp_path):
    text = committed_text(root) + "\n[device.MX9]\nw = 1\nl = 1\nfinger_width = 1\nfingers = 1\n"
    with pytest.raises(SizesError, match=r"device\.MX9 is not a device"):
        load_text(tmp_path, text)


def test_wrong_cell(root, tmp_path):
    text = committed_text(root).replace('cell = "fc_ota"', 'cell = "nokit_ota"')
    with pytest.raises(SizesError, match="field 'cell'"):
        load_text(tmp_path, text)
