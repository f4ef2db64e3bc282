"""wade-gate cell library"""
