"""Measurement and bench code of the baseband filter"""
