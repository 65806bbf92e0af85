# Made-up flow configuration for tests/test_area.py
export DESIGN_NAME = kr_ctrl
export CORE_UTILIZATION = 50
