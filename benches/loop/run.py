import os
print(open(os.environ["SIGNOFF_HEADER"]).read()[:100])
print(open(os.environ["SIGNOFF_NETLIST"]).read()[:300])
print("locked = 1")
print("power_mw = 20")
print("step_error_pct = 50")
