"""Schematics of the circuit tables"""
