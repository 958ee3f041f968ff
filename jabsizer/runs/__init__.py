"""Runs of a sized design"""
