"""qs_and2_sabl_1: plain SABL AND/NAND (shared/refs/000, Figs. 3 and 4a).

Three rows in the slice: the foot, the AND branch and the output NMOS next to
VSS; the rest of the DPDN in the middle row (it needs no supply); the
precharge, cross-coupled and output PMOS under VDD.  Gates shared by the
cross-coupled pair and output stage sit above one another.  The clock spine
is the first site column.
"""
SPEC = dict(
    name="qs_and2_sabl_1",
    clock="CLK", clock_site=0, clock_tracks=(2, 15),
    rows=[
        dict(name="ND", type="n", edge="N_EDGE", pad_side="up",
             chain="VSS MN9 F MN4 n1 MN3 D MN0 Z | Y MN10 VSS MN11 Y_N"),
        dict(name="NS", type="n", edge=("pad_below", 8), pad_side="down",
             pads={"MN2": "up", "MN1": "up"},
             chain="n2 MN8 F MN7 n2 MN6 DN MN5 n1 || D MN2 DN MN1 ZN"),
        dict(name="P", type="p", edge="P_EDGE", pad_side="down",
             chain="Z MP0 VDD MP1 ZN MP3 VDD MP2 Z | Y MP4 VDD MP5 Y_N"),
    ],
    labels=["n1", "n2"],
)
