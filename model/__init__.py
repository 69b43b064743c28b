"""Charge-balancing loop model of the photocounter"""
