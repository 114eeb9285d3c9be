"""Command benches and their plumbing"""
