"""Device watch"""
