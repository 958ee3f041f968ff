"""Amplifier sizing"""
