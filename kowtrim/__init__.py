"""kowtrim_lna design code"""
