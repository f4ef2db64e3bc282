"""Checks of a routed block"""
