* bus extraction whose ports lack TOP, for tests/test_bus.py
.subckt topplate_bus IN VSS
Cw0 IN VSS 6.94008e-15
.ends topplate_bus
