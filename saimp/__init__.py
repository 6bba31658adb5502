"""saimp measurement and trim"""
