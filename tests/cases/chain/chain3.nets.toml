# Three nets in a chain: only n1 has a slew; n2 and n3 take their input from the net before.
design = "chain3"
source = "tests/cases/chain/chain3.v"

[[net]]
name = "n1"
driver = { instance = "s1", cell = "INVx1_ASAP7_75t_R", from = "A", to = "Y", when = "", sdf_cond = "", timing_sense = "negative_unate", slew_ps = 30.0 }
receiver = [{ instance = "s2", cell = "BUFx8_ASAP7_75t_R", pin = "A", at = 1.0 }]

[[net]]
name = "n2"
driver = { instance = "s2", cell = "BUFx8_ASAP7_75t_R", from = "A", to = "Y", when = "", sdf_cond = "", timing_sense = "positive_unate" }
receiver = [{ instance = "s3", cell = "MAJIxp5_ASAP7_75t_R", pin = "B", at = 1.0 }]

[[net]]
name = "n3"
driver = { instance = "s3", cell = "MAJIxp5_ASAP7_75t_R", from = "B", to = "Y", when = "!A & C", sdf_cond = "~A & C", timing_sense = "negative_unate" }
receiver = [{ instance = "end", cell = "INVx1_ASAP7_75t_R", pin = "A", at = 1.0 }]
