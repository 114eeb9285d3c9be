"""Hand-sizing reports"""
