import json
import shutil

import pytest

from launchcells.magic import Box, DeviceCache, Geometry, LayoutError, generator_params, parse_mag

NAME = "nfet_01v8"
NF = 2
PARAMS = generator_params(NAME, w=1, l=0.5, nf=NF)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    cache = DeviceCache(tmp_path_factory.mktemp("devices"))
    return cache, cache.get(NAME, PARAMS)


@pytest.fixture
def no_magic(tmp_path_factory, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path_factory.mktemp("empty")))


def copy_entry(built, folder):
    cache, _geometry = built
    path = DeviceCache(folder).path(NAME, PARAMS)
    shutil.copy(cache.path(NAME, PARAMS), path)
    return path


# garbled entries

def truncated(text):
    return text[:len(text) // 2]


def empty(text):
    return ""


def box_changed(text):
    entry = json.loads(text)
    entry["box"][2] += 1000
    return json.dumps(entry)


def device_renamed(text):
    # the digest is made to match, so that only the name check can catch it
    entry = json.loads(text)
    entry["device"] = "pfet_01v8"
    entry["digest"] = Geometry.digest({key: value for key, value in entry.items() if key != "digest"})
    return json.dumps(entry)


# building and reading

def test_missing_entry_is_built(built):
    cache, geometry = built

    assert cache.runs == 1
    assert cache.path(NAME, PARAMS).is_file()
    assert (geometry.device, geometry.params) == (NAME, PARAMS)


def test_second_get_reads_the_cache(built, no_magic):
    cache, geometry = built
    again = DeviceCache(cache.folder)

    assert again.get(NAME, PARAMS) == geometry
    assert again.runs == 0


@pytest.mark.parametrize("garble", [truncated, empty, box_changed, device_renamed], ids=lambda garble: garble.__name__)
def test_garbled_entry_is_rebuilt(built, tmp_path, garble):
    _cache, geometry = built
    path = copy_entry(built, tmp_path)
    path.write_text(garble(path.read_text()))
    cache = DeviceCache(tmp_path)

    assert cache.get(NAME, PARAMS) == geometry
    assert cache.runs == 1
    assert DeviceCache(tmp_path).read(path, NAME, PARAMS) == geometry


@pytest.mark.parametrize("content", [None, "{"], ids=["missing", "garbled"])
def test_entry_without_magic_fails(tmp_path, no_magic, content):
    cache = DeviceCache(tmp_path)
    path = cache.path(NAME, PARAMS)
    if content is not None:
        path.write_text(content)

    with pytest.raises(LayoutError, match="magic is not on PATH"):
        cache.get(NAME, PARAMS)
    assert cache.runs == 0
    assert [one.name for one in tmp_path.iterdir()] == ([] if content is None else [path.name])


# geometry read back

def test_transistor_geometry(built):
    _cache, geometry = built
    stripes, gates = geometry.terminals["stripes"], geometry.terminals["gates"]

    # one stripe between and beside each finger, a gate contact above and below each finger
    assert len(stripes) == NF + 1
    assert len(gates) == 2 * NF
    assert (geometry.box.x1, geometry.box.y1) == (0, 0)
    assert all(geometry.box.contains(box) for box in stripes + gates)
    assert all(left.x2 < right.x1 for left, right in zip(stripes, stripes[1:]))


def test_transistor_on_the_lambda_grid(tmp_path):
    # Magic leaves the magscale line out where every edge of the device falls on its 10 nm lambda grid
    cache = DeviceCache(tmp_path)
    geometry = cache.get(NAME, generator_params(NAME, w=1, l=1, nf=3))

    assert len(geometry.terminals["stripes"]) == 3 + 1
    assert len(geometry.terminals["gates"]) == 2 * 3


@pytest.mark.parametrize("header, box", [("", Box(0, 0, 170, 330)), ("magscale 1 2\n", Box(0, 0, 85, 165))],
                         ids=["lambda", "half lambda"])
def test_mag_units(header, box):
    text = f"magic\ntech sky130A\n{header}<< metal1 >>\nrect 0 0 17 33\n"

    assert parse_mag(text) == {"metal1": [box]}
