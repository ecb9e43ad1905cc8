"""Liberty characteriser"""
