* bus extraction with no capacitance from TOP to VSS, for tests/test_bus.py
.subckt topplate_bus TOP VSS
Cw0 TOP untied_substrate 2.7699e-16
Cw1 VSS untied_substrate 5.62515e-15
.ends topplate_bus
