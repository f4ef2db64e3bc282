"""Characterisation: ngspice decks, the worker pool, Liberty and Verilog writers"""
