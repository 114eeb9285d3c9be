"""hadtile: SKY130 layout primitives and a pitch-matched SAR ADC"""
