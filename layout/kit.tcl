# Kit steps shared by the layout scripts

# npn13G2 from the kit's PCell, because Magic's own npn gives GDS that the DRC deck refuses;
# writes OUT/npn13G2_xNX.gds, holding the cell npn13G2_xNX, and returns its path
proc npn_pcell {out nx} {
    global env
    set pcell $out/npn13G2_x$nx
    set script [open $pcell.py w]
    puts $script {import pya
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(nx)})
static = layout.create_cell(name)
static.copy_tree(variant)
layout.delete_cell(variant.cell_index())
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
}
    close $script
    set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
    exec klayout -zz -rd nx=$nx -rd name=npn13G2_x$nx -rd out=$pcell.gds -r $pcell.py >@ stdout 2>@ stderr
    return $pcell.gds
}

# Magic leaves EXTBlock (111/0) out of rppd, so KLayout adds it 0.18 um around each resistor's
# body and heads
proc add_extblock {gds} {
    global env
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly, marker = layout.layer(5, 0), layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(marker))
    if not bodies.is_empty():
        region = (db.Region(cell.shapes(poly)).interacting(bodies) + bodies).sized(180)
        cell.shapes(extblock).insert(region.merged())
layout.write(sys.argv[1])
}
    set python python3
    if {[info exists env(PYTHON_EXE)]} {set python $env(PYTHON_EXE)}
    exec $python -c $script $gds
}
