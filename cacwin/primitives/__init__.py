"""Primitive cells"""
