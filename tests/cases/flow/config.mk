# Stock gcd on asap7, run to the final OpenRCX extraction for tests/fixtures/gcd_asap7.spef
export PLATFORM          = asap7
export DESIGN_NAME       = gcd
export VERILOG_FILES     = $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE          = $(FLOW_HOME)/designs/asap7/gcd/constraint.sdc

export CORE_UTILIZATION  = 65
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 0.5
export PLACE_DENSITY     = 0.35
export SKIP_LAST_GASP   ?= 1
