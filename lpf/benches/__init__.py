"""Command benches and post-processing of the deck benches"""
