"""Blocks placed and routed from primitives"""
