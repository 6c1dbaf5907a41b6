"""qs_saffr_1: sense-amplifier flip-flop with asynchronous active-low reset, on the flip-flop template."""
from qs.cells import saff

SPEC = saff.flop("qs_saffr_1")
