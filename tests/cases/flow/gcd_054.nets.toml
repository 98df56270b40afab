# The flow's routed gcd (tests/fixtures/gcd_asap7.spef and gcd_asap7.v): net _054_, driven by the INVx1 _272_
# into the A pin of the HAxp5 _521_, at a 20 ps input.
design = "gcd"
source = "tests/fixtures/gcd_asap7.v"

[[net]]
name = "_054_"

[net.driver]
instance = "_272_"
cell = "INVx1_ASAP7_75t_R"
from = "A"
to = "Y"
when = ""
sdf_cond = ""
timing_sense = "negative_unate"
slew_ps = 20.0

[[net.receiver]]
instance = "_521_"
cell = "HAxp5_ASAP7_75t_R"
pin = "A"
at = 1.0
