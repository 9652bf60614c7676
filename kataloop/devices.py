"""Transistors from Magic's device generators (sg13g2::sg13_lv_nmos / sg13_lv_pmos).

One batch Magic run makes every distinct (model, width) a cell needs and writes one GDS per
device; klayout.db reads them back.  Gate contacts, Via1/Metal2 and the device's own NWell/pSD
are left out: the template's bands and the router supply them.
"""
from pathlib import Path

import klayout.db as db

from . import tools

TCL = """\
proc kl_make {{model w l nf name}} {{
    set c [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf m 1 guard 0 \\
           topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    load $c
    cellname rename $c $name
    gds write $name.gds
}}
{calls}
quit -noprompt
"""


def device_name(model, w, l, nf):
    return f"kl_dev_{model.split('_')[-1]}_w{int(round(w * 1000))}_l{int(round(l * 1000))}_f{nf}"


def key(dev, nf=1):
    """The generator call a schematic device needs: (model, w per finger, l, fingers).  Logic cells
    place each finger apart (nf=1) so that the placer can share and order their diffusions."""
    return (dev.model, dev.w, dev.l, nf)


def make(devices, run_dir):
    """devices: iterable of (model, w_um, l_um, nf). Returns {(model, w, l, nf): gds path}."""
    tools.need("magic")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    wanted = sorted(set(devices))
    calls = "\n".join(f"kl_make {m} {w:.3f} {l:.3f} {nf} {device_name(m, w, l, nf)}" for m, w, l, nf in wanted)
    (run_dir / "devices.tcl").write_text(TCL.format(calls=calls))
    rc, out = tools.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tools.magicrc()), "devices.tcl"],
                        cwd=run_dir, log=run_dir / "magic_devices.out")
    result = {}
    for m, w, l, nf in wanted:
        p = run_dir / f"{device_name(m, w, l, nf)}.gds"
        if not p.exists():
            tools.fail(f"Magic did not make {m} w={w} l={l} nf={nf} (see {run_dir}/magic_devices.out)")
        result[(m, w, l, nf)] = p
    return result


def read_shapes(gds):
    """The device's shapes as {(layer, datatype): [Box]}, text and the device's own wells dropped."""
    lay = db.Layout()
    lay.read(str(gds))
    top = lay.top_cell()
    out = {}
    drop = {(8, 25), (31, 0), (14, 0)}
    for li in lay.layer_indexes():
        info = lay.get_info(li)
        key = (info.layer, info.datatype)
        if key in drop:
            continue
        for s in top.shapes(li).each():
            if s.is_box() or s.is_polygon():
                out.setdefault(key, []).append(s.bbox())
    return out
