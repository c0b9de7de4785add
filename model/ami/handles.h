/* RAFTER model: a registry of live handles.
 *
 * A handle given to a caller is a token, not the object's address: a small block of memory
 * that is allocated once and never freed or reused (it holds the text "rafter handle", so
 * that a caller that reads it as a string sees text). Closing a handle deletes its object
 * and takes the token out of the live set; a second close of the same token, or any call on
 * it, finds nothing and does nothing. (pyibis-ami 10.1.0 closes a handle twice after a failed
 * re-initialise, see the project's notes; with raw addresses a freed block could also be
 * reused by a new handle and then closed by the stale call.) The cost is 32 bytes for each
 * handle ever opened.
 *
 * The registry is allocated once and never destroyed, so that a close that runs during the
 * caller's shutdown never meets a destroyed registry.
 */
#ifndef RAFTER_HANDLES_H
#define RAFTER_HANDLES_H

#include <cstring>
#include <memory>
#include <mutex>
#include <unordered_map>

namespace rafter {

template <class T>
class Registry {
  public:
    static Registry &instance() {
        static Registry *r = new Registry;   // never destroyed (see above)
        return *r;
    }

    /* takes ownership; returns the token, or nullptr if no memory */
    void *add(std::unique_ptr<T> obj) {
        char *tok = new (std::nothrow) char[32];
        if (!tok) return nullptr;
        std::memset(tok, 0, 32);
        std::strcpy(tok, "rafter handle");
        std::lock_guard<std::mutex> g(mu_);
        live_.emplace(tok, std::move(obj));
        return tok;
    }

    /* the object of a live token, or nullptr */
    T *find(void *tok) {
        if (!tok) return nullptr;
        std::lock_guard<std::mutex> g(mu_);
        auto it = live_.find(tok);
        return it == live_.end() ? nullptr : it->second.get();
    }

    /* delete the object of a live token; false if the token is not live */
    bool remove(void *tok) {
        if (!tok) return false;
        std::unique_ptr<T> obj;
        {
            std::lock_guard<std::mutex> g(mu_);
            auto it = live_.find(tok);
            if (it == live_.end()) return false;
            obj = std::move(it->second);
            live_.erase(it);
        }
        return true;   // obj is deleted here, outside the lock
    }

  private:
    Registry() = default;
    std::mutex mu_;
    std::unordered_map<void *, std::unique_ptr<T>> live_;
};

}  // namespace rafter

#endif
