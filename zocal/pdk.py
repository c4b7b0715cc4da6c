import importlib.machinery
import importlib.util
import json
import os
import re
import shutil
import sys
import tempfile
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001


class KitError(RuntimeError):
    pass


def kit_root(pdk_root=None, kit=KIT):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(root) / kit
    needed = [
        path / "libs.tech/klayout/python/sg13g2_pycell_lib/__init__.py",
        path / "libs.tech/klayout/python/pycell4klayout-api/source/python/cni",
        path / "libs.tech/klayout/tech/sg13g2.lyp",
    ]
    missing = [str(item) for item in needed if not item.exists()]
    if missing:
        raise KitError(f"no usable kit at {path}: missing {missing[0]}")
    return path


def layer_file(pdk_root=None, kit=KIT):
    return kit_root(pdk_root, kit) / "libs.tech/klayout/tech/sg13g2.lyp"


def layers(pdk_root=None, kit=KIT):
    """Layer name to (layer, datatype), from the kit's layer properties."""
    return _layers_in(layer_file(pdk_root, kit))


# the kit is looked up on every call and only its files are cached, so an unset PDK_ROOT always fails
@lru_cache(maxsize=None)
def _layers_in(path):
    text = path.read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([\w.]+)\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            found[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    if "Metal1.drawing" not in found:
        raise KitError(f"{path} holds no Metal1.drawing layer")
    return found


def rule_file(pdk_root=None, kit=KIT):
    """The tech file whose techParams the kit's own PyCells read."""
    return kit_root(pdk_root, kit) / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def rules(pdk_root=None, kit=KIT):
    """Layout rule values by name (pSD_b for pSD.b, Mn_b for Mn.b, ...), as the kit's PyCells read them."""
    return _rules_in(rule_file(pdk_root, kit))


@lru_cache(maxsize=None)
def _rules_in(path):
    try:
        table = json.loads(path.read_text())["techParams"]
    except FileNotFoundError:
        raise KitError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"{path}: no readable techParams ({error})") from None
    if not isinstance(table, dict):
        raise KitError(f"{path}: techParams is not a table")
    return table


def rule(name):
    """One rule value in um, by its name in the kit's tech file."""
    value = rules().get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{rule_file()} holds no rule value {name}")
    return float(value)


def layer(name, purpose="drawing"):
    key = f"{name}.{purpose}"
    table = layers()
    if key not in table:
        raise KitError(f"the kit defines no layer {key}")
    return table[key]


_loaded = False


def load_pcells(pdk_root=None, kit=KIT):
    """Register the kit's SG13_dev PCell library in the standalone klayout module."""
    global _loaded
    path = kit_root(pdk_root, kit) / "libs.tech/klayout/python"
    if _loaded:
        return
    api = path / "pycell4klayout-api/source/python"
    for item in (str(api), str(path)):
        if item not in sys.path:
            sys.path.insert(0, item)
    import klayout.db  # noqa: F401

    _bind_kit_cni(api)

    # The kit writes its preprocessed PCell modules under fixed names in the temp folder and deletes them,
    # so builds that load it at the same moment race; each load gets a private temp folder.
    private = tempfile.mkdtemp(prefix="zocal-kit-")
    saved = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)

    _loaded = True


# ihp-gdsfactory installs a cni package of its own. The kit's cni folder has no __init__.py, and a package
# that has one wins wherever it stands on the path, so the kit's folder is bound by hand.
def _bind_kit_cni(api):
    folder = api / "cni"
    loaded = sys.modules.get("cni")
    if loaded is not None:
        if [str(folder)] != list(getattr(loaded, "__path__", [])):
            raise KitError(f"cni was imported from {list(getattr(loaded, '__path__', []))} before the kit's {folder}")
        return
    spec = importlib.machinery.PathFinder.find_spec("cni", [str(api)])
    if spec is None or not spec.submodule_search_locations:
        raise KitError(f"the kit has no cni folder in {api}")
    module = importlib.util.module_from_spec(spec)
    sys.modules["cni"] = module
    spec.loader.exec_module(module)


def kit_library():
    import klayout.db as db

    load_pcells()
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's SG13_dev library did not register")
    return library
