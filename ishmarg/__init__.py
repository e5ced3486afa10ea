"""ishmarg bench helpers"""
