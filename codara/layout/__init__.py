"""Layout helpers for sky130"""
