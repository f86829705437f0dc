* core at typ
