# Row test block on the sr16 platform

export DESIGN_NAME = rowtest
export PLATFORM = sr16
export PLATFORM_DIR = $(abspath $(dir $(DESIGN_CONFIG))/../../platforms/sr16)

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))rowtest.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc

# Five rows of 100 sites
export DIE_AREA = 0 0 60 50
export CORE_AREA = 6.9 10.88 52.9 38.08
