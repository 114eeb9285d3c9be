* bus extraction with a capacitor line cut short, for tests/test_bus.py
.subckt topplate_bus TOP VSS
Cw0 TOP VSS
.ends topplate_bus
