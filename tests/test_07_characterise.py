import os
import shutil

import numpy as np
import pytest

from siktafold import characterise, executor, spice
from siktafold.errors import BenchError, CharError
from siktafold.tables import Table, Tables

SWEEP = "tests/cases/char_sweep.toml"


@pytest.fixture(scope="module")
def tiny(tmp_path_factory, request):
    root = request.config.rootpath
    folder = tmp_path_factory.mktemp("char")
    jobs = characterise.load_sweep(root / SWEEP, "tiny", root)
    paths, simulated = characterise.run(jobs, folder, workers=2, log=lambda text: None)
    assert simulated == len(jobs) == 4
    return folder, jobs, paths


def op_point(tmp_path, model, w, l, fingers, vgs, vds, vsb):
    """An independent operating point of one device, by .op and print."""
    sign = 1 if model == "sg13_lv_nmos" else -1
    deck = f"""* one device at one bias
.lib cornerMOSlv.lib mos_tt
.temp 27
vgate gate 0 {sign * vgs}
vdrain drain 0 {sign * vds}
vbulk bulk 0 {-sign * vsb}
xdev drain gate 0 bulk {model} w={w}u l={l}u ng={fingers}
.control
op
let id_a = abs(@n.xdev.n{model}[ids])
let gm_s = @n.xdev.n{model}[gm]
let gds_s = @n.xdev.n{model}[gds]
let vth_v = @n.xdev.n{model}[vth]
let vdss_v = @n.xdev.n{model}[vdss]
let cgate_f = @n.xdev.n{model}[cgg] + @n.xdev.n{model}[cgsol] + @n.xdev.n{model}[cgdol]
let cgd_f = @n.xdev.n{model}[cgd] + @n.xdev.n{model}[cgdol]
let cdrain_f = @n.xdev.n{model}[cdd] + @n.xdev.n{model}[cjd] + @n.xdev.n{model}[cgdol]
print id_a gm_s gds_s vth_v vdss_v cgate_f cgd_f cdrain_f
.endc
.end
"""
    return spice.run(deck, tmp_path, expected=("id_a", "gm_s", "gds_s"))


def table_values(table, li, di, bi, vgs):
    gi = int(np.flatnonzero(np.isclose(table.axes["vgs"], vgs))[0])
    return {quantity: table.data[quantity][li, di, bi, gi] for quantity in ("ids", "gm", "gds")}


# AGAINST A SECOND SIMULATION
@pytest.mark.parametrize("device, model", [("nmos", "sg13_lv_nmos"), ("pmos", "sg13_lv_pmos")])
def test_table_point_matches_an_op_run(tiny, tmp_path, device, model):
    folder, jobs, paths = tiny
    job = next(job for job in jobs if job.device == device and job.finger_width == 2)
    table = Table(characterise.table_path(folder, job), characterise.model_hash())
    stored = table_values(table, li=1, di=1, bi=1, vgs=0.5)
    direct = op_point(tmp_path, model, w=8, l=1, fingers=4, vgs=0.5, vds=0.6, vsb=0.3)
    assert stored["ids"] == pytest.approx(direct["id_a"], rel=0.01)
    assert stored["gm"] == pytest.approx(direct["gm_s"], rel=0.01)
    assert stored["gds"] == pytest.approx(direct["gds_s"], rel=0.01)

    point = Tables(folder).point(device, "tt", 27, 1, 2, 0.6, 0.3, vgs=0.5)
    assert point.vth == pytest.approx(direct["vth_v"], rel=0.01)
    assert point.vdss == pytest.approx(direct["vdss_v"], rel=0.01)
    assert point.cgg_per_w * 8 == pytest.approx(direct["cgate_f"], rel=0.01)
    assert point.cgd_per_w * 8 == pytest.approx(direct["cgd_f"], rel=0.01)
    assert point.cdd_per_w * 8 == pytest.approx(direct["cdrain_f"], rel=0.01)


def test_interpolated_point_lies_between_its_lengths(tiny):
    folder, _, _ = tiny
    tables = Tables(folder)
    short = tables.point("nmos", "tt", 27, 0.5, 2, 0.6, 0, vgs=0.5)
    long = tables.point("nmos", "tt", 27, 1, 2, 0.6, 0, vgs=0.5)
    middle = tables.point("nmos", "tt", 27, 0.75, 2, 0.6, 0, vgs=0.5)
    assert middle.id_per_w == pytest.approx((short.id_per_w + long.id_per_w) / 2)
    assert short.id_per_w > long.id_per_w


# O6
def test_current_density_follows_finger_width_as_the_model_does(tiny, tmp_path):
    folder, _, _ = tiny
    tables = Tables(folder)
    narrow = tables.point("nmos", "tt", 27, 1, 2, 0.6, 0, vgs=0.5).id_per_w
    wide = tables.point("nmos", "tt", 27, 1, 10, 0.6, 0, vgs=0.5).id_per_w
    # the same 40 um drawn both ways, simulated apart from the tables
    direct_narrow = op_point(tmp_path / "narrow", "sg13_lv_nmos", 40, 1, 20, 0.5, 0.6, 0)
    direct_wide = op_point(tmp_path / "wide", "sg13_lv_nmos", 40, 1, 4, 0.5, 0.6, 0)
    model_ratio = direct_narrow["id_a"] / direct_wide["id_a"]
    assert narrow / wide == pytest.approx(model_ratio, rel=0.02)
    assert abs(narrow / wide - 1) > 0.05


# L4
def test_negative_overdrive_gives_a_finite_k(tiny):
    folder, _, _ = tiny
    point = Tables(folder).point("nmos", "tt", 27, 1, 2, 0.6, 0, vgs=0.2)
    assert point.vgs - point.vth < 0
    assert np.isfinite(point.k) and point.k > 0
    assert point.k == pytest.approx(point.gm_per_w ** 2 * point.l / (2 * point.id_per_w))


def test_gm_id_lookup_returns_the_asked_gm_id(tiny):
    folder, _, _ = tiny
    point = Tables(folder).point("pmos", "tt", 27, 0.7, 2, 0.45, 0.1, gm_id=12)
    assert point.gm_id == pytest.approx(12, rel=1e-6)


# REUSE
def test_rerun_reuses_tables_and_a_changed_sweep_does_not(tiny):
    folder, jobs, _ = tiny
    _, simulated = characterise.run(jobs, folder, workers=2, log=lambda text: None)
    assert simulated == 0
    changed = [characterise.Job(**{**job.__dict__, "vds": (0.3, 0.5)}) for job in jobs[:1]]
    scratch = folder.parent / "changed"
    shutil.copytree(folder, scratch)
    _, simulated = characterise.run(changed, scratch, workers=1, log=lambda text: None)
    assert simulated == 1


def test_tables_of_another_sweep_are_removed(tiny, tmp_path):
    folder, jobs, _ = tiny
    scratch = tmp_path / "tables"
    shutil.copytree(folder, scratch)
    (scratch / "nmos_tt_27C_fw7.npz").write_bytes((scratch / characterise.table_path(
        scratch, jobs[0]).name).read_bytes())
    messages = []
    paths, simulated = characterise.run(jobs, scratch, workers=1, log=messages.append)
    assert simulated == 0
    assert not (scratch / "nmos_tt_27C_fw7.npz").exists()
    assert sorted(scratch.glob("*.npz")) == sorted(paths)
    assert "removed 1 tables" in messages[0]


# REFUSALS
def test_point_outside_the_table_is_refused(tiny):
    folder, _, _ = tiny
    tables = Tables(folder)
    with pytest.raises(CharError, match="L = 2.* outside"):
        tables.point("nmos", "tt", 27, 2, 2, 0.6, 0, vgs=0.5)
    with pytest.raises(CharError, match="finger width 12 .* outside"):
        tables.point("nmos", "tt", 27, 1, 12, 0.6, 0, vgs=0.5)
    with pytest.raises(CharError, match="gm/ID = 40 .* outside"):
        tables.point("nmos", "tt", 27, 1, 2, 0.6, 0, gm_id=40)
    with pytest.raises(CharError, match="no table of nmos at ss"):
        tables.point("nmos", "ss", 27, 1, 2, 0.6, 0, vgs=0.5)
    with pytest.raises(CharError, match="not finite"):
        tables.point("nmos", "tt", 27, float("nan"), 2, 0.6, 0, vgs=0.5)


def rewrite(source, target, **changes):
    with np.load(source, allow_pickle=False) as data:
        fields = {name: data[name] for name in data.files}
    for name, value in changes.items():
        if value is None:
            del fields[name]
        else:
            fields[name] = value
    np.savez(target, **fields)


def broken_folder(tiny, tmp_path, **changes):
    folder, _, paths = tiny
    target = tmp_path / "tables"
    target.mkdir()
    rewrite(paths[0], target / paths[0].name, **changes)
    return target


def test_nan_in_a_table_fails(tiny, tmp_path):
    _, _, paths = tiny
    with np.load(paths[0]) as data:
        gm = data["gm"].copy()
    gm[0, 0, 0, 3] = np.nan
    with pytest.raises(CharError, match="gm is not finite at L = 0.5 um"):
        Tables(broken_folder(tiny, tmp_path, gm=gm))


def test_missing_table_value_fails(tiny, tmp_path):
    with pytest.raises(CharError, match="field gds is missing"):
        Tables(broken_folder(tiny, tmp_path, gds=None))


def test_table_of_other_models_fails(tiny, tmp_path):
    with pytest.raises(CharError, match="other model files"):
        Tables(broken_folder(tiny, tmp_path, models=np.array("0" * 64)))


def test_garbled_table_file_fails(tmp_path):
    (tmp_path / "nmos_tt_27C_fw2.npz").write_bytes(b"not a table")
    with pytest.raises(CharError, match="not a readable table"):
        Tables(tmp_path)


def test_empty_table_folder_fails(tmp_path):
    with pytest.raises(CharError, match="no tables"):
        Tables(tmp_path)


def test_garbled_wrdata_output_fails(tmp_path):
    header = "v-sweep " + " ".join(f"@n.x.n[{quantity}]" for quantity in characterise.QUANTITIES)
    (tmp_path / "cut.txt").write_text(header + "\n0.1 " + "1e-6 " * 5 + "\n")
    with pytest.raises(CharError, match="line 2 has"):
        characterise.read_columns(tmp_path / "cut.txt", 1)
    count = len(characterise.QUANTITIES)
    (tmp_path / "word.txt").write_text(header + "\n0.1 " + "1e-6 " * (count - 1) + "nan?\n")
    with pytest.raises(CharError, match="not numeric"):
        characterise.read_columns(tmp_path / "word.txt", 1)
    (tmp_path / "nan.txt").write_text(header + "\n0.1 " + "1e-6 " * (count - 1) + "nan\n")
    with pytest.raises(CharError, match="not finite"):
        characterise.read_columns(tmp_path / "nan.txt", 1)
    with pytest.raises(CharError, match="wrote no table"):
        characterise.read_columns(tmp_path / "absent.txt", 1)


def test_missing_ngspice_fails(tiny, tmp_path, monkeypatch):
    _, jobs, _ = tiny
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharError, match="ngspice not found on PATH"):
        characterise.run(jobs, tmp_path / "char", log=lambda text: None)


def test_wrong_kit_fails(tiny, tmp_path):
    _, jobs, _ = tiny
    with pytest.raises(BenchError, match="kit nokit not found"):
        characterise.run(jobs, tmp_path / "char", kit="nokit", log=lambda text: None)


# SWEEP FILE
def test_sweep_over_its_point_count_fails(root):
    with pytest.raises(CharError, match="480 points exceed max_points = 479"):
        characterise.load_sweep(root / SWEEP, "too_many", root)


def test_sweep_errors_name_the_field(root, tmp_path):
    with pytest.raises(CharError, match="sweep.no_lengths.lengths is missing"):
        characterise.load_sweep(root / SWEEP, "no_lengths", root)
    with pytest.raises(CharError, match="'typical', 27"):
        characterise.load_sweep(root / SWEEP, "bad_corner", root)
    with pytest.raises(CharError, match="no \\[sweep.absent\\]"):
        characterise.load_sweep(root / SWEEP, "absent", root)
    (tmp_path / "garbled.toml").write_text("[sweep.full\nlengths = ")
    with pytest.raises(CharError, match="not a readable TOML"):
        characterise.load_sweep(tmp_path / "garbled.toml", "full", root)


def test_each_device_takes_its_own_vsb_axis(root):
    jobs = characterise.load_sweep(root / SWEEP, "vsb_per_device", root)
    assert {job.device: job.vsb for job in jobs} == {"nmos": (0, 0.45), "pmos": (0, 0.3, 0.6)}
    assert {job.device: job.points for job in jobs} == {"nmos": 60, "pmos": 90}
    assert all(job.vds == (0.05, 0.3) for job in jobs)
    assert characterise.deck(jobs[1])[0].count(" sg13_lv_pmos w=") == 6
    with pytest.raises(CharError, match="150 points exceed max_points = 149"):
        characterise.load_sweep(root / SWEEP, "vsb_per_device_too_many", root)


@pytest.mark.parametrize("name, message", [
    ("vsb_no_pmos", "sweep.vsb_no_pmos.vsb.pmos is missing"),
    ("vsb_other_device", "sweep.vsb_other_device.vsb.npn is not a device"),
    ("vsb_pmos_past_the_top", "sweep.vsb_pmos_past_the_top.vsb.pmos: 1.21 is outside 0 to 1.2"),
    ("vsb_nmos_garbled", "sweep.vsb_nmos_garbled.vsb.nmos: '0.45' is not a finite number"),
    ("vsb_pmos_falling", "sweep.vsb_pmos_falling.vsb.pmos must rise"),
    ("vds_under_50mv", "sweep.vds_under_50mv.vds: 0.049 is outside 0.05 to 1.5"),
])
def test_per_device_vsb_and_low_vds_errors_name_the_field(root, name, message):
    with pytest.raises(CharError, match=message):
        characterise.load_sweep(root / SWEEP, name, root)


def test_committed_sweep_takes_every_finger_width_for_both_devices(root):
    from siktafold import design, specification

    jobs = characterise.load_sweep(root / "designs/characterisation.toml", "full", root)
    chosen = design.load(root / "designs/fc_ota/point.toml", "fc_ota",
                         specification.for_cell(root, "fc_ota"))
    nmos = {job.finger_width for job in jobs if job.device == "nmos"}
    pmos = {job.finger_width for job in jobs if job.device == "pmos"}
    widths = {group.finger_width for group in chosen.groups.values()}
    steps = {0.3, 0.5, 1, 2, 3.5, 4, 6, 8, 10}
    assert nmos == pmos == steps
    assert widths <= steps
    conditions = {(job.corner, job.temp) for job in jobs}
    assert {("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125)} <= conditions
    assert {0.13, 0.3, 0.5, 1, 2} <= set(jobs[0].lengths)
    assert all(job.vds[0] == 0.05 for job in jobs)
    assert {job.vsb[-1] for job in jobs if job.device == "nmos"} == {0.45}
    assert {job.vsb[-1] for job in jobs if job.device == "pmos"} == {0.6}


# G3
@pytest.fixture(scope="module")
def full(request):
    """The tables of the committed full sweep in build/char, each made from today's inputs."""
    root = request.config.rootpath
    folder = root / "build" / "char"
    jobs = characterise.load_sweep(root / "designs/characterisation.toml", "full", root)
    models = characterise.model_hash()
    version = characterise.ngspice_version()
    for job in jobs:
        path = characterise.table_path(folder, job)
        if characterise.stored_key(path) != characterise.job_key(job, models, version):
            pytest.fail(f"{path} is missing or of another sweep; run make characterise first")
    return Tables(folder)


VTH_TOLERANCE = 2e-3  # V
TERM_TOLERANCE = 0.01


# Each case also reads the old table edge (VSB 0.3 V or VDS 0.1 V), which must miss the
# operating point by more than the tolerances.
@pytest.mark.parametrize("device, model, vds, vsb, gm_id, old_edge", [
    ("pmos", "sg13_lv_pmos", 0.3, 0.5, 18, {"vsb": 0.3}),
    ("nmos", "sg13_lv_nmos", 0.3, 0.4, 15, {"vsb": 0.3}),
    ("nmos", "sg13_lv_nmos", 0.05, 0.15, 15, {"vds": 0.1}),
])
def test_booster_bias_matches_an_op_run(full, tmp_path, device, model, vds, vsb, gm_id,
                                        old_edge):
    point = full.point(device, "tt", 27, 1, 2, vds, vsb, gm_id=gm_id)
    assert point.gm_id == pytest.approx(gm_id, rel=1e-6)
    direct = op_point(tmp_path, model, w=8, l=1, fingers=4, vgs=round(point.vgs, 6), vds=vds,
                      vsb=vsb)
    assert point.vth == pytest.approx(direct["vth_v"], abs=VTH_TOLERANCE)
    assert point.id_per_w * 8 == pytest.approx(direct["id_a"], rel=TERM_TOLERANCE)
    assert point.gm_per_w * 8 == pytest.approx(direct["gm_s"], rel=TERM_TOLERANCE)
    assert point.gds_per_w * 8 == pytest.approx(direct["gds_s"], rel=TERM_TOLERANCE)

    bias = {"vds": vds, "vsb": vsb, **old_edge}
    edge = full.point(device, "tt", 27, 1, 2, bias["vds"], bias["vsb"], vgs=point.vgs)
    errors = [abs(edge.vth - direct["vth_v"]) / VTH_TOLERANCE,
              abs(edge.id_per_w * 8 / direct["id_a"] - 1) / TERM_TOLERANCE,
              abs(edge.gm_per_w * 8 / direct["gm_s"] - 1) / TERM_TOLERANCE,
              abs(edge.gds_per_w * 8 / direct["gds_s"] - 1) / TERM_TOLERANCE]
    assert max(errors) > 3


def test_booster_bias_past_the_table_top_is_refused(full):
    full.point("pmos", "tt", 27, 1, 2, 0.3, 0.6, gm_id=15)
    full.point("nmos", "tt", 27, 1, 2, 0.3, 0.45, gm_id=15)
    full.point("nmos", "tt", 27, 1, 2, 0.05, 0, gm_id=15)
    with pytest.raises(CharError, match=r"VSB = 0.65 V of pmos at tt, 27 C is outside the "
                                        r"table \(0 to 0.6\)"):
        full.point("pmos", "tt", 27, 1, 2, 0.3, 0.65, gm_id=15)
    with pytest.raises(CharError, match=r"VSB = 0.5 V of nmos at tt, 27 C is outside the "
                                        r"table \(0 to 0.45\)"):
        full.point("nmos", "tt", 27, 1, 2, 0.3, 0.5, gm_id=15)
    with pytest.raises(CharError, match=r"VDS = 0.04 V of nmos .* outside the table "
                                        r"\(0.05 to 0.9\)"):
        full.point("nmos", "tt", 27, 1, 2, 0.04, 0, gm_id=15)


# SPAN
@pytest.mark.parametrize("first, second", [((0.1, 0.3), (0, 0.45)), ((0, 0.45), (0.1, 0.3))])
def test_span_is_the_range_that_every_table_covers(tiny, tmp_path, first, second):
    folder, jobs, _ = tiny
    nmos = [job for job in jobs if job.device == "nmos"]
    for job, vsb in zip(nmos, (first, second)):
        source = characterise.table_path(folder, job)
        rewrite(source, tmp_path / source.name, vsb=np.array(vsb))
    tables = Tables(tmp_path)
    assert tables.span("nmos", "tt", 27, "vsb") == (0.1, 0.3)
    assert tables.span("nmos", "tt", 27, "vds") == (0.3, 0.6)
    with pytest.raises(CharError, match="no table of pmos at tt"):
        tables.span("pmos", "tt", 27, "vsb")


# EXECUTOR
def test_executor_keeps_order_and_one_folder_a_worker(tmp_path):
    seen = {}

    def work(job, folder):
        seen.setdefault(folder, []).append(job)
        return job * 2

    assert executor.run_all(range(12), work, tmp_path, workers=3) == [2 * n for n in range(12)]
    assert len(seen) <= 3 and all(path.parent == tmp_path for path in seen)


def test_executor_raises_a_failed_job(tmp_path):
    def work(job, folder):
        if job == 3:
            raise CharError("job 3 failed")
        return job

    with pytest.raises(CharError, match="job 3 failed"):
        executor.run_all(range(6), work, tmp_path, workers=2)


def test_cores_is_at_least_one():
    assert executor.cores() >= 1 and os.cpu_count() >= 1
