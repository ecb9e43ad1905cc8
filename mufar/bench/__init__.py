"""Cell benches"""
