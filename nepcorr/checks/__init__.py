"""Own checks that stand in where sign-off can't judge a cell"""
