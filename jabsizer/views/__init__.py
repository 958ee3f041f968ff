"""Hand-over views"""
