"""Characterisation outside CI"""
