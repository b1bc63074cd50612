"""caybiastune"""
