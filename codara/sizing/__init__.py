"""Sizing as code"""
