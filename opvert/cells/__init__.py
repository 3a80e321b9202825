"""Cell watch"""
