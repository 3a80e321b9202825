"""Timing checks"""
