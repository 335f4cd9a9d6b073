"""Behavioural models and figures of the converter"""
