"""qs_saffsc_1: sense-amplifier flip-flop with asynchronous active-low reset and a scan mux
(SE high selects SI/SI_N), on the flip-flop template."""
from qs.cells import saff

SPEC = saff.flop("qs_saffsc_1", rows=saff.SCAN_ROWS, wiring=saff.SCAN_WIRING, joined=saff.SCAN_JOINED,
                 pins=saff.SCAN_PINS, order=saff.SCAN_ORDER,
                 sites=saff.SCAN_SITES, labels=saff.SCAN_LABELS, mirror=saff.SCAN_MIRROR,
                 stubs=saff.SCAN_STUBS)
