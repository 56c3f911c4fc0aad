"""Access to the kit's KLayout side: the `klayout` module with the SG13_dev PCell library loaded,
the layer table read from the kit's sg13g2.lyp, and the design-rule values this flow draws to.

The rule values are the kit DRM/deck minima (rule names in comments); the generators add no margin
of their own except where a comment says so. The full deck (galop/drc.py) is the judge.
"""
import os
import shutil
import tempfile
import re
import sys
from functools import lru_cache

from .. import GalopError
from ..pdk import pdk_root

DBU = 0.001  # um per database unit (1 nm)


def klayout_dir():
    return pdk_root() / "libs.tech" / "klayout"


@lru_cache(None)
def db():
    """klayout.db with the kit PCell library SG13_dev registered (flow notes: KLAYOUT=1 and two
    sys.path entries, then `import pya, sg13g2_pycell_lib`)."""
    os.environ["KLAYOUT"] = "1"
    os.environ["PDK"] = "ihp-sg13g2"
    k = klayout_dir()
    for p in (k / "python", k / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    # The kit's library preprocesses some PCell modules into tempfile.gettempdir()/<module>_pre.py, a FIXED
    # name, imports it and removes it: two processes importing at once (make -j2 steps, process pools) race,
    # and the loser dies with FileNotFoundError on /tmp/via_stack_code_pre.py (the CI failure of 17 Dec,
    # kpex-delay). Each import gets a private temporary folder, removed afterwards.
    tmp = tempfile.mkdtemp(prefix="galop_pycell_")
    saved = tempfile.tempdir
    tempfile.tempdir = tmp
    try:
        import klayout.db as kdb
        import pya  # noqa: F401  (the kit library imports it)
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    except ImportError as e:
        raise GalopError(f"{k}/python: cannot load the kit PCell library ({e}); run `make setup` "
                         "(klayout and psutil in .venv)") from None
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(tmp, ignore_errors=True)
    if kdb.Library.library_by_name("SG13_dev") is None:
        raise GalopError(f"{k}/python/sg13g2_pycell_lib: library SG13_dev did not register; check the kit")
    return kdb


@lru_cache(None)
def layers() -> dict:
    """{'Metal1.drawing': (8, 0), ...} from the kit's layer-properties file."""
    lyp = klayout_dir() / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise GalopError(f"{lyp}: kit layer table not found; install the kit's KLayout files")
    txt = lyp.read_text()
    out = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", txt):
        l, d = src.split("/")
        out[name.strip()] = (int(l), int(d))
    return out


def layer(name: str, purpose: str = "drawing"):
    key = f"{name}.{purpose}"
    t = layers()
    if key not in t:
        raise GalopError(f"{klayout_dir()}/tech/sg13g2.lyp: no layer {key}")
    return t[key]


# Design-rule values in nm (SG13G2 DRM / kit deck). Names follow the deck.
R = dict(
    act_space=210,          # Act.b
    gat_w=130, gat_space=180, gat_act=70,   # Gat.a, Gat.b, Gat.d
    cnt=160, cnt_space=180, cnt_act_enc=70, cnt_gat_enc=70, cnt_gat_act=140,  # Cnt.a-e
    m1_w=160, m1_space=180, m1_area=90000,  # M1.a, M1.b, M1.d (nm^2)
    mx_w=200, mx_space=210, mx_area=144000,  # M2-M5 .a .b .d
    via=190, via_space=220, v1_enc=10, v1_enc_end=50, vx_enc=5, vx_enc_end=50,  # V1-V4
    tv1=420, tv1_space=420, tv1_m5_enc=100, tv1_tm1_enc=420,  # TV1.a-d
    tm1_w=1640, tm1_space=1640,              # TM1.a, TM1.b
    mim_m5_enc=600, mim_tv1_enc=360,         # MIM.c, MIM.d
    psd_enc=30,                              # pSD.c1
)

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
