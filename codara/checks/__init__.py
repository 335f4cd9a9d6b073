"""Checks on built layouts and netlists"""
