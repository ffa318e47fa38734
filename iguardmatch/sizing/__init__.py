"""Sizing: kit mismatch, operating-point tables and predictions"""
