"""Design studies"""
