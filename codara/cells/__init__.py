"""Block layouts, placed and wired from the primitives"""
